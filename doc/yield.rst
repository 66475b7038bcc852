Cancellation yield on the model
===============================

The yield of the ripple cancellation is taken on the behavioural model, since a mismatch run of
that length on transistors is far outside CI. At each corner the model bench simulates ten
mismatch samples of its loop block (seeds 1 to 10) and reads the cancellation ratio of each, the
injected current over the pass array's output-conductance current at 1 MHz. The yield script fits
a normal distribution in the complex plane to those ten ratios (their mean and covariance), draws
10,000 ratios from it, and computes the supply rejection at 1 MHz and 10 mA of each draw with the
corner's nominal line and output admittances. A draw passes at 24 dB or more. The other mismatch
of the loop (amplifier, driver, pass array) stays at its nominal value in the draws, and the fit
rests on ten samples only, so the tails below are an extrapolation of that fit.

The run is ``make yield`` at commit 7c2dbba (seed 1, 10,000 draws a corner). The model bench ran
from the schematic with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, mean of ten samples
     - Ratio, sigma
     - Yield at 24 dB
     - Median
     - 0.1 % point
     - Lowest draw
   * - tt
     - 98.75 %
     - 2.77 %
     - 100 %
     - 37.3 dB
     - 35.9 dB
     - 35.5 dB
   * - ss_cold
     - 94.96 %
     - 3.84 %
     - 100 %
     - 38.5 dB
     - 35.6 dB
     - 34.9 dB
   * - ss_hot
     - 93.61 %
     - 2.92 %
     - 100 %
     - 43.7 dB
     - 37.2 dB
     - 35.9 dB
   * - ff_cold
     - 98.96 %
     - 3.20 %
     - 100 %
     - 36.6 dB
     - 35.4 dB
     - 35.0 dB
   * - ff_hot
     - 98.08 %
     - 2.17 %
     - 100 %
     - 38.1 dB
     - 36.8 dB
     - 36.4 dB

Every one of the 50,000 draws meets 24 dB. The lowest draw, 34.9 dB at ss_cold, leaves about 11 dB
of margin. From the median to the lowest draw the rejection falls by 1.6 to 7.8 dB. The widest
spread is at ss_hot, where the pass array sits in triode, the loop alone gives 19 dB at 1 MHz, and
the cancellation's residual carries the rest.
