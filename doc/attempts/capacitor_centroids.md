# Capacitor centroid attempts

The layout rules ask for p and m units to alternate within every row and between rows of each capacitor array, so that both centroids sit on the array's centre. The drawn arrays keep the row plan (p rows and m rows as point images about the centre), whose p and m centroids are 10 to 20 um apart (11.5 um in the high-Q C1 array, 19.5 um in the low-Q node-2 bridges). At a linear gradient of 10 ppm/um that is about 0.02 % of ratio error. Counts a side: high-Q node 1 65 C and 26 bridge units, node 2 29 and 18; low-Q node 1 24 bridge units, node 2 125 and 18.

| Attempt | Plan | Result | Evidence |
|---|---|---|---|
| 1 | p and m alternating along every row and up every column, top plates joined by two TopMetal2 combs (a 2 um lane of each net along every row) | centroids within 0.3 um, but p-m coupling 363 fF against 97 fF (high-Q node 1) and 582 against 162 fF (low-Q output), nominal trim code 18 instead of 14 at tt, high-Q shape error 1.61 dB against 1.07 dB, p/m coupling to vss 2.4 to 8 fF apart | extraction figures and block and response benches at tt on the drawn variant; design failures, "Checkerboard capacitor arrays cost trim range and supply balance" |
| 2 | one net a column in a palindromic order, TopMetal1 straps up the columns and TopMetal2 buses outside the array, dummy totals held | no plan: an odd count over an even number of columns cannot have a zero x sum, and no odd by odd array fits the held dummy totals; with half a pitch accepted, searches found plans for two of the four arrays only | plan searches; design failures, "Column-pair capacitor arrays found no centred plan" |
| 3 | odd by odd arrays with free dummy counts, quadrant rows (a p run on one side of the centre column and an m run on the other, swapping row to row) with two TopMetal2 spines a net | no plan for three of the four arrays: with rows mirrored about the middle row, the zero x sums force an even count in the middle row, and an odd side total (91, 47, 143) forces an odd one; exhaustive searches of three variants found none for the high-Q node 2 and none for the low-Q node 1 at 5 x 11 | plan searches; design failures, "Quadrant-row capacitor arrays have no centred plan for odd counts" |

A fourth plan must let p and m differ in count within a row, or let rows at equal distance from the middle differ and hold the y sums to zero explicitly, and tie any centre unit that belongs to neither net to vss. The repair stays open in the pending list until then.
