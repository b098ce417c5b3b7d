# Switch time constant: a wider sampling switch

The figure is blk_track's sw_max_ns, the Elmore delay of the charge sampled on the array through tgsw, the bus
switches, the array and topsw into an ideal vcm, at ss, 125 C, 2.7 V (plan 1.5 ns). The bus node's own delay,
printed beside it, is tgsw's share.

Changed: tgsw's switch devices twice as wide (nmos 308 um, pmos 1232 um, L unchanged), drivers unchanged.

| Level (V) | 0.1 | 1.25 | 2.4 | 1.6 | largest | change |
|---|---|---|---|---|---|---|
| as built, array (ns) | 1.59 | 1.96 | 1.61 | 1.85 | 1.96 | 0.37 |
| as built, bus node (ns) | 0.14 | 0.37 | 0.16 | 0.31 | | |
| tgsw 2x, array (ns) | 1.52 | 1.80 | 1.53 | 1.72 | 1.80 | 0.27 |
| tgsw 2x, bus node (ns) | 0.08 | 0.20 | 0.09 | 0.17 | | |

Halving tgsw's resistance took 0.17 ns off the largest figure, the whole of its share at the bus node, and left 1.80
ns. Even a switch of no resistance would leave about 1.6 ns. The cost is twice tgsw's junction and overlap
capacitance on rrbuf's output, which lowers the buffer's output pole. buf_ac's least phase margin at fast on the
schematic falls from 63.4 to 60.3 deg (CM 3.3 V), which would leave about 58 deg on the extracted core (61.4 deg as
built) against the row's 55. The channel charge doubles as well. Bottom-plate sampling keeps it out of the sample,
but the buffer recovers it in track. Not kept.

Run: blk_track's switch part alone (tgsw, the eleven dacdrv, cdac and topsw on an ideal vcm) in ngspice 45, the
kit's ss models at 125 C with res and cap wcs, on the schematic of commit 8b7b23b with the change. The same deck on
the unchanged schematic gives 1.964 / 0.374 ns, equal to `signoff sim tb/crossings.toml blk_track --corner
ss_hot_2v7` (1.964 / 0.374 ns). The phase margin is from buf_ac's deck as `signoff sim signoff/sar10.toml buf_ac
--corner fast --schematic` writes it, with tgsw changed.
