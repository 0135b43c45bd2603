# ab_balance (fine_ab.ab_mismatch_pct ≤ 2 % at tt, ss and ff): attempts

The row compares the load on a with the load on b of the drawn fine cell, extracted, with every
unit off and with every unit on (fine_ab bench). Each node is ramped from 0.2 vdd to 0.8 vdd while
the other is held, so the coupling between them counts in both. The bare schematic gives 5.65 fF
off and 145.17 fF on for both nodes (fine_ab bench, tt, --schematic).

| attempt | what changed | ca / cb off (fF) | ca / cb on (fF) | mismatch | run |
|---|---|---|---|---|---|
| 1 | units a b a b in one row; both switches above it; the ua and ub lines (Metal4) between switches and units; the a bus below the row, the b bus above it, over the lines, switches and ground rail | 85.42 / 87.44 | 197.45 / 204.96 | 3.74 % | fine_ab, tt, layout of c537142 |
| 2 | as 1, with the ua line moved under the a bus, so a's switch drops cross the unit row | 87.27 / 84.05 | 202.33 / 204.19 | 3.76 % | fine_ab, tt, design run (not committed) |
| 3 | a's switch and ground rail under the units, b's over them, mirrored; each line under its own bus | 83.72 / 84.23 | 203.53 / 204.20 | 0.60 % | fine_ab, tt, layout of 277b81a (ss 0.57 %, ff 0.62 %, signoff run of signoff/fine.toml) |

Attempt 3 met the row. The present layout (395238f) adds the units in mirrored pairs, the buses
further from the other node's plates and the register's shared tracks three apart (design
failures, items 56 and 58), and gives 0.33, 0.30 and 0.36 % at tt, ss and ff (signoff run of
signoff/fine.toml; picoskew fine cell layout, section 2).
