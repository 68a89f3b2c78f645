# Gradients across the current-source arrays

A process or thermal gradient across a unit array makes segments in different places carry different currents. We apply a linear and a quadratic gradient to the current-source arrays of csdac9 and csdac6s, at the segment positions drawn in their GDS, and compute the systematic INL and DNL of each array in its common-centroid placement and with the same segments in plain rows. Our goal is a systematic INL under 0.01 LSB for both arrays.

## The arrays

`python3 doc/gradients.py` reads build/gds/csdac9_array.gds and build/gds/csdac6s_array.gds with the reader, extraction and array finder of the layout check (csdac9 layout, "The layout check"). A segment's position is the centre of its drawn diffusion, and the units are grouped by drain net as the check groups them.

- csdac9 has a core of 6 rows by 8 columns. Units 1 to 8 have 4 segments each and the reference has 16.
- csdac6s has a core of 8 rows by 10 columns. The unary units T1 to T7 have 8 segments each, the binary units L0, L1 and L2 have 1, 2 and 4, and the reference has 16. One core dummy carries no current and holds the mirror position of L0.

The script stops with the reason and prints no table when a GDS is missing or can't be read, or when its array does not hold these units.

## Definitions

- The core is the set of inner positions, all positions inside the ring of dummies, unit segments and core dummies alike.
- For a direction at angle theta, a segment at (x, y) has u = ((x - xc) cos theta + (y - yc) sin theta) / D. Here (xc, yc) is the array centre as the layout check takes it, and D is the extent of the inner position centres projected on the direction, max minus min. So u runs from -1/2 to +1/2 across the core.
- Under the linear gradient g = 1 % each segment carries 1 + g u. Under the quadratic gradient q = 0.5 % each segment carries 1 + q (2u)^2, so a segment at either edge of the core carries 0.5 % more than one at the centre.
- We take the angles 0, 45, 90 and 135 degrees (x, both diagonals and y), each with both signs of g and q. A sign flips the INL, so the tables give the worst magnitude.
- A unit's current is the sum of its segments' currents. The reference only sets the gain and is kept out of INL and DNL. The gain error is the mean current of a unit segment over the mean current of a reference segment, less 1, in %.
- In csdac9 code k turns on units 1 to k, as the dc bench reads it. In csdac6s bits 0 to 2 of the code turn on L0, L1 and L2, and the MSB value m, the code shifted right by 3, turns on T1 to Tm.
- INL and DNL are endpoint-fit, as the dc bench computes them. With lsb = (I(top code) - I(0)) / top code, the INL at code k is (I(k) - I(0)) / lsb - k and the DNL at step k is (I(k) - I(k-1)) / lsb - 1. The systematic INL or DNL is the largest magnitude over the codes, and the tables give the code or step where it occurs, the first in the order of angle, sign and code where several are equal.
- Plain rows fill the same inner positions row by row from the bottom row, left to right. csdac9 takes units 1 to 8 and then the reference. csdac6s takes T1 to T7, L0, L1, L2 and the reference, and the core dummy takes the last position, at the right end of the top row. Each unit keeps its segment count.
- A figure under 1e-12 (in LSB, or relative for a current) is the rounding of an exact cancellation. It prints as 0, with "any" as its angle and code.

## Results

The tables below were printed by `python3 doc/gradients.py` on the GDS that `make` built at 9866b1a.

<!-- printed by python3 doc/gradients.py, begin -->
GDS read: build/gds/csdac9_array.gds, build/gds/csdac6s_array.gds

csdac9, codes 0 to 8, worst over the angles 0, 45, 90 and 135 degrees and both signs

| Placement | Gradient | INL (LSB) | Angle (deg) | Code | DNL (LSB) | Angle (deg) | Step | Gain error (%) | Angle (deg) |
|---|---|---|---|---|---|---|---|---|---|
| common centroid | linear 1 % | 0 | any | any | 0 | any | any | 0 | any |
| common centroid | quadratic 0.5 % | 0.001002 | 90 | 1 | 0.001358 | 135 | 7 | 0.0200 | 90 |
| plain rows | linear 1 % | 0.008016 | 90 | 4 | 0.003006 | 90 | 1 | 0.6024 | 90 |
| plain rows | quadratic 0.5 % | 0.006412 | 90 | 2 | 0.003206 | 90 | 1 | 0.1605 | 90 |

csdac6s, codes 0 to 63, worst over the angles 0, 45, 90 and 135 degrees and both signs

| Placement | Gradient | INL (LSB) | Angle (deg) | Code | DNL (LSB) | Angle (deg) | Step | Gain error (%) | Angle (deg) |
|---|---|---|---|---|---|---|---|---|---|
| common centroid | linear 1 % | 0.002734 | 0 | 1 | 0.002822 | 0 | 2 | 0.0044 | 0 |
| common centroid | quadratic 0.5 % | 0.005532 | 90 | 11 | 0.006934 | 90 | 4 | 0.0019 | 90 |
| plain rows | linear 1 % | 0.070560 | 90 | 32 | 0.058164 | 90 | 8 | 0.5590 | 90 |
| plain rows | quadratic 0.5 % | 0.041792 | 90 | 28 | 0.027074 | 90 | 8 | 0.2294 | 90 |

Unit centroids in the GDS, and each unit's largest current error under the linear 1 % gradient in the common-centroid placement

| Array | Unit | Segments | Offset x (um) | Offset y (um) | Current error (%) | Angle (deg) |
|---|---|---|---|---|---|---|
| csdac9 | 1 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 2 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 3 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 4 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 5 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 6 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 7 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | 8 | 4 | +0.000 | +0.000 | 0 | any |
| csdac9 | reference | 16 | +0.000 | +0.000 | 0 | any |
| csdac6s | T1 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T2 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T3 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T4 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T5 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T6 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | T7 | 8 | +0.000 | +0.000 | 0 | any |
| csdac6s | L0 | 1 | +34.000 | -22.942 | 0.2778 | 0 |
| csdac6s | L1 | 2 | +0.000 | +0.000 | 0 | any |
| csdac6s | L2 | 4 | +0.000 | +0.000 | 0 | any |
| csdac6s | reference | 16 | +0.000 | +0.000 | 0 | any |

<!-- printed by python3 doc/gradients.py, end -->

## What the figures mean

- csdac9 meets the goal in both placements. Its common-centroid placement cancels the linear gradient exactly and leaves about a tenth of the goal under the quadratic one. Plain rows stay under the goal as well. A csdac9 unit is one LSB, while a unary unit of csdac6s is eight, so the same relative error of a unit weighs eight times as much in csdac6s.
- csdac6s meets the goal in its common-centroid placement and misses it in plain rows, by about seven times under the linear gradient and four times under the quadratic one.
- The gain error is gain only. It is large in plain rows because the reference fills the top rows there.

The study covers systematic gradients alone. Random mismatch is the sizing's budget (csdac9 sizing, "Matching"), and the drop along the supply straps is treated in csdac9 layout, "Supply drop in the array".

### Why a linear gradient cancels

Under a linear gradient a unit of n segments carries n (1 + g uc), where uc is the u of the unit's centroid. A unit whose centroid is the array centre therefore carries exactly n at every angle. The placer pairs every position with its mirror through the centre (csdac9 layout, "The unit array", and csdac6s, "The unit array"), so every unit of even count is made of point-symmetric pairs whose u are equal and opposite. The unit table shows every such unit on the centre and with no current error, in both arrays.

### What limits the common-centroid figures

- Under the linear gradient only L0 of csdac6s is left. It is a single segment, so it can't be paired, and its mirror position holds the core dummy. By the rule above its current is 1 + g u at its own place, with u largest along x, where L0 stands 2.5 column pitches off the centre in a core of 9 pitches. This error is the INL at code 1 and the DNL at every step that turns L0 off, and it is the whole linear figure of csdac6s.
- Under the quadratic gradient (2u)^2 is the same at both ends of a pair, so pairing does not cancel it. A unit of n segments carries n (1 + q m), where m is the mean of (2u)^2 over its segments, its second moment along the direction. The part of m that all units share goes into the gain, and the differences between units make the INL and DNL. The placer's swap search brings each unit's second moments close to the core's, but a unit of one or two segments has too few positions to come close. In csdac6s L1's two segments stand in the two middle rows, so along y its second moment is far below the core's, and the worst code turns on L0, L1 and T1 together. In csdac9 unit 1 has its four segments in the two top and the two bottom rows of the core, so along y its second moment is far above the core's, and its own code is the worst.

### What would mend the misses

Only csdac6s in plain rows misses the goal. There the seven unary units follow each other up the rows, so their currents step along the gradient in y and the thermometer code adds up the steps, most of all near mid-scale. The mend is the common-centroid placement as drawn, which brings both figures under the goal with the same segments in the same core. We did not study other switching orders for plain rows.

The quadratic figure of csdac6s in its common-centroid placement takes a little over half of the goal. The INL grows in proportion to q to first order, so the goal holds up to a quadratic gradient of about 0.9 %. If a larger gradient must be met, L1 is the unit to move, to a pair of positions whose second moments are nearer the core's. We have not tried that placement.

## Tests

tests/test_gradients.py runs in a few seconds on the GDS that `make` builds.

- Every unit of even count in both arrays carries its segment count to the rounding floor of the definitions under the linear gradient, at the four angles of the study and at 30 and 200 degrees.
- csdac9 in plain rows along y is worked out by hand in the test, from the u of each row. The INL at code 4, the DNL at step 1 and the gain error with g positive and the INL at code 4 with q negative agree with the script within 1 %, code 4 is the worst code of the linear case, and the study reports it with its angle, sign and code.
- L0's current error is worked out by hand from its offset and the width of the core in column pitches, and agrees with the unit table within 1 %.
- The worst of two unequal values is picked in both orders, and of two values within the rounding floor the first is kept. A figure just under the floor prints as 0 and one just over it does not.
- A missing GDS and a file of junk bytes, given for either array, and the csdac9 array given as csdac6s's, each end the script with a non-zero status and the reason, and no table.
- The tables between the markers of this note equal what the script prints.
