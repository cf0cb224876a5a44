Model records
=============

These records come from the real-number model alone, with the parameters
in ``tests/cases/model_params_tt.txt``, and were made by ``make model-records``.
The file names the model-bench run that measured it. Each model run starts
at the enable edge with the kick measured on the transistors and runs the
product's search logic. A swing is the XIN peak-to-peak once the envelope
has settled to 0.5%, and a run that does not freeze or settle is listed
as failed with its reason.

1 Threshold spread
------------------

The model's own threshold, where the hold node meets the reference, is 0.583 V
peak-to-peak. Each mismatch sample's threshold from the detector_threshold_single
bench, taken from the clean-clone sign-off run of the second CI check (schematic),
is moved by the mean of the ten samples (0.585 V) onto the model's own
threshold and set as a comparator offset. The search then runs with WAIT 2 at
Q 400 and WAIT 9 at Q 50,000. The results are listed in the following table.

====== ========= ========= ========== =============== ========== ===============
Sample Bench (V) Model (V) Code Q 400 Swing Q 400 (V) Code Q 50k Swing Q 50k (V)
====== ========= ========= ========== =============== ========== ===============
1      0.577     0.575     19         0.564           19         0.564
2      0.581     0.580     19         0.564           19         0.564
3      0.586     0.585     19         0.564           19         0.564
4      0.580     0.579     19         0.564           19         0.564
5      0.576     0.575     19         0.564           19         0.564
6      0.584     0.583     19         0.564           19         0.564
7      0.601     0.600     20         0.585           20         0.585
8      0.577     0.576     19         0.564           19         0.564
9      0.587     0.585     19         0.564           19         0.564
10     0.597     0.596     20         0.585           20         0.585
====== ========= ========= ========== =============== ========== ===============

2 Search time base
------------------

WAIT sets N = 2^(WAIT+2) CLK cycles. Full code ends two comparator samples
after the first trip, and the trials take 6.5 N after that. The search was run
at the typical threshold for WAIT 1 to 12 on both crystals, as listed in the
following table, where a freeze is counted from the enable edge.

==== =========== ========== ============ =============== ========== ============ ===============
WAIT Trials (us) Code Q 400 Frozen Q 400 Swing Q 400 (V) Code Q 50k Frozen Q 50k Swing Q 50k (V)
==== =========== ========== ============ =============== ========== ============ ===============
1    26          19         34.8 us      0.564           15         1.084 ms     0.485
2    52          19         60.8 us      0.564           15         1.110 ms     0.485
3    104         19         112.8 us     0.564           15         1.162 ms     0.485
4    208         19         216.8 us     0.564           16         1.266 ms     0.502
5    416         19         424.8 us     0.564           17         1.474 ms     0.516
6    832         19         840.8 us     0.564           17         1.890 ms     0.516
7    1664        19         1672.8 us    0.564           19         2.722 ms     0.564
8    3328        19         3336.8 us    0.564           19         4.386 ms     0.564
9    6656        19         6664.8 us    0.564           19         7.714 ms     0.564
10   13312       19         13320.8 us   0.564           19         14.370 ms    0.564
11   26624       19         26632.8 us   0.564           19         27.682 ms    0.564
12   53248       19         53256.8 us   0.564           19         54.306 ms    0.564
==== =========== ========== ============ =============== ========== ============ ===============

The frozen code stops changing from WAIT 1 on at Q 400 and
from WAIT 7 on at Q 50,000, so a larger WAIT only delays
the freeze.

0 of 44 runs failed.
