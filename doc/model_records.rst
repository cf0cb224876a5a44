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
1      0.577     0.575     21         0.569           21         0.569
2      0.581     0.580     21         0.569           21         0.569
3      0.586     0.585     22         0.584           22         0.584
4      0.580     0.579     21         0.569           21         0.569
5      0.576     0.575     21         0.569           21         0.569
6      0.584     0.583     22         0.584           22         0.584
7      0.601     0.600     23         0.598           23         0.598
8      0.577     0.576     21         0.569           21         0.569
9      0.587     0.585     22         0.584           22         0.584
10     0.597     0.596     23         0.598           23         0.598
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
1    26          22         32.8 us      0.584           15         0.815 ms     0.461
2    52          22         58.8 us      0.584           15         0.841 ms     0.461
3    104         21         110.8 us     0.569           24         0.893 ms     0.610
4    208         21         214.8 us     0.569           24         0.997 ms     0.610
5    416         21         422.8 us     0.569           24         1.205 ms     0.610
6    832         21         838.8 us     0.569           24         1.621 ms     0.610
7    1664        21         1670.8 us    0.569           22         2.453 ms     0.584
8    3328        21         3334.8 us    0.569           22         4.117 ms     0.584
9    6656        21         6662.8 us    0.569           22         7.445 ms     0.584
10   13312       21         13318.8 us   0.569           21         14.101 ms    0.569
11   26624       21         26630.8 us   0.569           21         27.413 ms    0.569
12   53248       21         53254.8 us   0.569           21         54.037 ms    0.569
==== =========== ========== ============ =============== ========== ============ ===============

The frozen code stops changing from WAIT 3 on at Q 400 and
from WAIT 10 on at Q 50,000, so a larger WAIT only delays
the freeze.

0 of 44 runs failed.
