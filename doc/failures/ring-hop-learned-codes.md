# Band hops with learned codes still jump beyond half the hold range

## 1. Failure

The logic keeps one hop code for each band-bit pattern and direction, starts from the reset tables HOP_UP and HOP_DOWN (113 for every pattern) and replaces an entry with the code that tracking settles to after a hop. With the codes learned at each pattern's fastest band, make hops at 5ff0802 gave the following largest jumps over every band hop (schematic figures, doc/hops.rst).

| Corner  | Largest jump (%) | Hop              | Half the hold range (%) | Ratio |
|---------|------------------|------------------|-------------------------|-------|
| typical | 0.107            | down from 31     | 0.049                   | 2.19  |
| slow    | 0.173            | down from 23     | 0.047                   | 3.67  |
| fast    | 0.061            | down from 47     | 0.0455                  | 1.33  |

The blocks bench at typical (`python3 -m saplock blocks --corner typical` at 5ff0802), which judges the code learned at each end band of a pattern at the other, gave 0.238 % for the hop down from band 1 made with the code learned at band 127, a ratio of 5.1. The worst hops are those of patterns 0 to 2, the low band bits.

## 2. Cause

The code that a hop needs depends on the band as well as on the pattern. Every hop was measured at two codes 4 apart around its need, both in the chain that measures the band end it leaves, and the needed code was interpolated between them. The spread over the bands of each pattern is given in the following table (typical, slow and fast).

| Pattern | Bands | Up, typical    | Up, slow       | Up, fast       | Down, typical  | Down, slow     | Down, fast     |
|---------|-------|----------------|----------------|----------------|----------------|----------------|----------------|
| 0       | 64    | 101.2 to 110.9 | 99.6 to 110.9  | 104.0 to 111.0 | 98.5 to 110.1  | 95.9 to 110.0  | 101.9 to 110.4 |
| 1       | 32    | 104.8 to 111.5 | 103.8 to 111.5 | 106.6 to 111.5 | 102.0 to 110.6 | 100.3 to 110.5 | 104.7 to 110.9 |
| 2       | 16    | 108.5 to 112.3 | 108.4 to 112.9 | 109.5 to 112.4 | 106.1 to 111.3 | 105.0 to 111.3 | 107.5 to 111.4 |
| 3       | 8     | 111.9 to 113.4 | 112.0 to 114.0 | 112.1 to 113.1 | 109.9 to 111.9 | 110.0 to 112.1 | 110.4 to 112.1 |
| 4       | 4     | 112.6 to 115.3 | 113.1 to 116.3 | 113.1 to 114.7 | 112.7 to 113.6 | 112.5 to 113.8 | 112.6 to 112.9 |
| 5       | 2     | 113.8 to 116.3 | 114.1 to 117.0 | 113.9 to 115.6 | 114.1 to 115.1 | 113.9 to 115.7 | 113.7 to 114.5 |
| 6       | 1     | 115.5          | 115.2          | 114.8          | 115.5          | 115.9          | 114.5          |

The need rises by about 10 codes over bands 0 to 30 and is nearly flat above, and the lowest value of each pattern is at its fastest band. The fine LSB there is about 0.02 % against 0.006 % at the slowest bands, so a code learned at one end of a pattern lands far off at the other end, most of all at the fast bands.

The band switches carry 3 fins for each 2.73 fF unit (R*C near 4.4 ps) and the fine switches an R*C of 2.4 ps, so at the short edges of the fast bands the band capacitors lose more of their weight through their switches than the fine ones. A study at typical measured 24 hops (bands 0 to 4, 24 to 28 and 60 to 64) with the band switches widened in a copy of the cells. With every band switch four times as wide, the need at bands 0 to 3 moved from 101 to 108 up to 116.6 to 117.2 and fell to 110 at band 63, so the trend reversed. With twice as wide, every need lay between 111.2 and 117.1, and the hops up from bands 0, 24 and 60 needed 114.7, 113.9 and 112.2. The wider switches also add drain capacitance, which this study does not separate.

## 3. Fix

No circuit change is made yet. The sweep of every band with learned codes (the procedure of make hops) was run at b563650 on copies of the cells whose band switches carry more fins a unit, the capacitors left as trimmed. The results are given in the following table as the largest jump (%) and its ratio to half the hold range. The R*C is scaled from the drawn 4.4 ps.

| Band switch fins a unit | R*C (ps) | Typical      | Slow         | Fast         |
|-------------------------|----------|--------------|--------------|--------------|
| 3 (as drawn)            | 4.4      | 0.107 (2.19) | 0.173 (3.67) | 0.061 (1.33) |
| 4                       | 3.3      | not run      | 0.080 (1.71) | not run      |
| 5                       | 2.6      | 0.031 (0.63) | 0.052 (1.10) | 0.024 (0.54) |
| 6                       | 2.2      | 0.042 (0.85) | 0.062 (1.33) | not run      |

With 5 fins a unit the worst hop is up from band 55 (pattern 3) at typical and slow, learned at band 7, and the need of the low patterns no longer rises with the band. Slow is still 10 % over, and the band weights, range and overlap with wider switches are not checked. Two other changes would also help:

- a hop table keyed on the band region as well as the pattern, for example bands below 32 apart from the rest;
- judging the entry that the logic replaces at each hop against the previous hop of the same pattern and direction. Interpolated from the two-code sweeps with the switches as drawn, that hop jumps at most 0.037, 0.068 and 0.022 % at typical, slow and fast.

Reset tables taken from the needs at typical (HOP_UP 115, 116, 115, 112, 109, 105, 101 and HOP_DOWN 115, 115, 113, 110, 106, 102, 98, pattern 6 first) make a first hop at a pattern's fastest band of at most 0.012, 0.057 and 0.057 % at typical, slow and fast, and at any band of at most 0.128, 0.140 and 0.109 %.

## 4. Fix

The band switches now carry 5 fins a unit (R*C near 2.6 ps). With them the code a hop needs no longer climbs with the band at the fast bands, and instead falls by 1 to 3.5 codes from a pattern's first hop to its second for patterns 3 to 5 (blocks bench at 3fd7ed6: pattern 3 up needs 118.98 at band 7 and 116.66 at band 23 at slow, pattern 4 up 118.75 at band 15 and 115.29 at band 47). Those patterns' hops lie 16 to 64 bands apart, so one shared entry still missed at slow (ratio 1.38, up from band 15 with the code of band 47), while the neighbouring hops of patterns 0 to 2, 2 to 8 bands apart, stayed within 0.6 codes.

The logic's table now keeps one entry for each of patterns 0 to 2 and one for each of the 15 hops a direction of patterns 3 to 6, 36 entries in all, each starting from its pattern's reset distance. The reset tables are the mean of the needs at each pattern's two fastest bands at typical with the widened switches. The blocks bench judges every entry's two fastest hops with the code of the neighbouring hop of the same entry (a hop with its own entry with its own code), and make hops every band hop so.
