Stage-1 gain over mismatch at ss
================================

What was seen
-------------

ota1_gain over 30 fixed-seed mismatch samples, run at every corner while the range was repaired,
gave two samples at ss below 42 dB (41.02 and 41.29 dB). The row over mismatch was held at ff
alone, where the nominal gain is lowest, so no row saw it.

Cause
-----

Both samples carry a large input offset (-9.3 and +12.4 mV). The chord that fails is the one at
the end of the range where the output on the side with the offset's extra current is high, so
its PMOS cascode runs out of headroom at 1.7 V and 105 C first. Per chord at ss, sample 2 reads
116 211 246 254 244 209 and sample 7 reads 181 239 256 249 213 112, against 175 to 262 without
mismatch.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Samples below 42 dB at ss
     - Lowest
   * - Design before the range repair (MP2 1/1.5, top sources 20.5/1)
     - 8 of 30
     - 41.1 dB
   * - Range repair (doc/failures/range_gain_and_common_mode.rst)
     - 2 of 30
     - 41.02 dB
   * - VBPC raised further (MP2 3/1.5), top sources 15.6/1 to re-centre the common mode
     - 1 of 30
     - 41.9 dB, and the nominal gain at ff, 1.7 V falls to 42.9 dB

The runs are ngspice runs of the sign-off ota1_gain deck at ss with seeds 1 to 30, outside
signoff, on the extracted netlists edited for each attempt. The gain lost at the end of the range
follows the input offset, so the cure is the OTA's offset (row ota1_offset, pending). The row
ota1_gain_mismatch_slow holds the case and stays in signoff/pending with its best figure.
