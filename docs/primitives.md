# Primitive reference

Every primitive is a Python function that draws one cell into a `klayout.db` layout with the kit's SG13_dev PCells and returns the cell, its SPICE subcircuit and its port list. All devices are the 3.3 V ones (`sg13_hv_nmos`, `sg13_hv_pmos`, `rhigh`, `rppd`). A cell that holds only MOS devices sits under one ThickGateOx cover. No ThickGateOx lies over an rhigh or rppd body, because the kit's KLayout LVS deck extracts no poly resistor under it, so a segment carries only the ThickGateOx that the kit's PCells draw over its switches. Substrate and well ties are drawn from Activ, Cont and Metal1 with pSD or NWell, without the `sub!` or `well` text of the kit's ptap1 and ntap1, which that deck would turn into tap devices, so netgen and the KLayout deck both read a tie as a wire. Each call also returns a CDL view of the cell for that deck, described in "Kit LVS deck" below. Sizes are in um and must lie on the 5 nm grid. A parameter below the kit's minimum, off the grid, zero or negative, or a ring too small for what it holds raises `ParameterError` naming the parameter and its limit, and no cell is left in the layout.

The catalogue in `cells/catalog.py` builds each primitive at three sizes. Each entry states whether the cell carries a ring and which rows carry dummies, and `make check-layout` holds the layout to that statement.

## Switch-resistor segment

`switch_resistor` draws an rhigh resistor between two triode `sg13_hv_nmos` switches. It is the unit segment of the PGA's degeneration bank.

| port | function |
|---|---|
| `p` | end of the segment, drain of the lower switch |
| `n` | other end, drain of the upper switch |
| `g` | both switch gates |
| `b` | bulk of the switches and body of the resistor, tied to a p+ substrate tie in the cell |
| `ring` | n-well ring, only when `ring = "n"` |

| parameter | meaning | least |
|---|---|---|
| `res_w`, `res_l` | rhigh body width and length | 0.5, 0.96 (the PCell's minimum) |
| `switch_w`, `switch_l` | width and length of each switch | 0.3, 0.45 (the PCell's minimum) |
| `ring` | `None`, `"p"` (p+ substrate ring) or `"n"` (n+ ring in an n-well) | |
| `ring_width` | width of the ring's diffusion | 0.30 |
| `ring_inner` | opening of the ring as (width, height), or `None` for the least | the contents plus 0.51 (p) or 1.24 (n) on each side |

A p+ ring ties the same substrate as the switches' bulk, so it is labelled `b` and adds no port. An n-well ring is a net of its own and keeps the port `ring`, which is normally tied to `vdd`.

The switch width is chosen so that the two switches together take half of the segment's resistance at tt, which is the sizing rule of the bank. The source of the switches sits near 1.0 V, the common mode of the bank, with the gate at `vdd`.

| cell | rhigh W x L | switch W x L | ring | area (um2) |
|---|---|---|---|---|
| `sr_small` | 0.5 x 2.0 | 0.63 x 0.45 | none | 23.405 |
| `sr_medium` | 1.0 x 6.0 | 0.48 x 0.45 | none | 40.701 |
| `sr_large` | 2.0 x 10.0 | 1.25 x 0.9 | none | 85.158 |
| `sr_medium_pring` | 1.0 x 6.0 | 0.48 x 0.45 | p | 53.71 |
| `sr_medium_nring` | 1.0 x 6.0 | 0.48 x 0.45 | n | 123.04 |

## Segment bank

`segment_bank` draws the PGA's degeneration bank, a row of switch-resistor segments (units) drawn by the same code as `switch_resistor`, with a dummy unit at each end of the row and one closed p+ ring around the whole cell. Every active unit joins the Metal2 rail `p` below the row with its p end and the rail `n` above the row with its n end, so the units lie in parallel between `p` and `n` and each is switched by its own gate net. The switch width and length may be one size for every unit or a list with one size for each gate, and each dummy copies its neighbour. The units are placed left to right in the order of `gates` at one pitch, the largest distance, over every pair of neighbours and every spaced layer, from the left unit's right edge to the right unit's left edge plus that layer's spacing rule. For a row of equal units this is the widest extent of a unit on any layer plus that layer's spacing rule. Units with narrower switches are raised so that the lower switches of every unit share one row. With `holds`, a list of one gate net or None for each unit, the bank also draws a row of NMOS pull-downs (`hold_w` by `hold_l`, 0.3/0.45 by default) below the gate tracks, with a dummy at each end tied to `b`. Each pull-down joins its unit's node between the p-side switch and the resistor to the ring, and its gate net becomes a port of the cell. No catalogue cell uses the option, and without it the drawing is unchanged. At the PGA's sizes the pitch is 3.54 um, set by Metal1, and at res_w = 1.0 um with 0.48 um switches it is 2.545 um.

| port | function |
|---|---|
| `p` | Metal2 rail below the row, joined to the p end of every active unit |
| `n` | Metal2 rail above the row, joined to the n end of every active unit |
| gate nets | one Metal2 rail for each distinct net of `gates`, in order of first appearance, under `p` |
| `b` | bulk: the p+ ring and a Metal2 rail above `n` that is joined to the ring's left and right sides |

| parameter | meaning | least |
|---|---|---|
| `res_w`, `res_l`, `switch_w`, `switch_l` | sizes of every unit, as for the switch-resistor segment | 0.5, 0.96, 0.3, 0.45 |
| `gates` | gate net of each active unit, left to right | two units |
| `ring_width` | width of the ring's diffusion, `None` for the least | 0.30 |

A gate net may not be named `p`, `n` or `b` in any case, nor `loK` or `hiK`, which are the nets inside unit K. Names must be letters, digits and `_`, and two names that differ in case alone are refused, because SPICE reads them as one net.

The cell's origin is the lower left corner of its bounding box, the outer edge of the ring's pSD. From the bottom up the cell holds the ring, the gate tracks, `p`, the row of units, `n`, the bulk rail and the ring again. `p` and `n` are 0.6 um wide and sit 0.3 um outside the switches' PCells. Gate and bulk rails are 0.4 um wide, and every rail is 0.3 um from the next. A gate rail runs from 0.6 um left of the first gate drop of its net to 0.6 um right of the last, so it is at least 1.2 um long. The rails are packed in order of first appearance, each on the first track under `p` where it stays 0.3 um from the rails already there, so a net that spans the row takes the track next to `p`. `p` and `n` run from the left end of the first unit's gate rail to the right edge of the last unit's resistor heads, and the bulk rail from the centre of the ring's left side to that of its right side.

| rail (`sb_large`) | x (um) | y (um) |
|---|---|---|
| `b` | 0.25 to 36.78 | 17.27 to 17.67 |
| `n` | 3.805 to 32.36 | 16.37 to 16.97 |
| `p` | 3.805 to 32.36 | 3.01 to 3.61 |
| `k2` | 3.805 to 29.785 | 2.31 to 2.71 |
| `k1` | 7.345 to 26.245 | 1.61 to 2.01 |
| `k0`, `on` | 14.425 to 15.625, 17.965 to 19.165 | 0.91 to 1.31 |

The cell is 37.03 um by 18.58 um, and its ring's outer diffusion edge lies 0.1 um inside the bounding box. The ring's Metal1 carries a second `b` label on its bottom side.

Each unit's gate leaves its Metal1 wire above the lower switch's gate pad and drops in Metal1 left of the p column, under `p` and any track above its own, to a Via1 on its rail. The p and n columns reach their rails in Metal1 with one Via1 each. In a dummy unit both columns of each switch are joined to its gate pad in Metal1, which puts source, drain, gate and both resistor heads on one net, and that net is strapped in Metal1 to the ring's side. The units draw no substrate tie of their own, since the ring ties the bulk, and no ThickGateOx lies over the row but that of the switches' PCells.

The netlist holds three devices for each unit in the order that `switch_resistor` writes them. Unit K is `sg13_hv_nmos` from `p` to `loK`, `rhigh` from `loK` to `hiK` and `sg13_hv_nmos` from `n` to `hiK`, with its gate net on both switches. Each dummy unit is the same three devices with every terminal on `b`, and the CDL view leaves them out.

| cell | rhigh W x L | switch W x L | gates | dummy rows | area (um2) |
|---|---|---|---|---|---|
| `sb_small` | 1.0 x 4.0 | 0.48 x 0.45 | `ga gb` | nmos 4, rhigh 4, nmos 4 | 166.21 |
| `sb_medium` | 1.0 x 6.0 | 0.48 x 0.45 | `gb ga gc gb` | nmos 6, rhigh 6, nmos 6 | 283.5 |
| `sb_large` | 2.0 x 6.38 | 0.84 x 0.45 | `k2 k1 k2 k0 on k2 k1 k2` | nmos 10, rhigh 10, nmos 10 | 688.02 |

Every bank states the ring `p`. The two nmos rows are the lower and the upper switches, bottom to top. The areas are the `area_um2` figures of `signoff run signoff/primitives.toml` on the commit that added the banks, where DRC, LVS and extraction passed on all three and the run ended SIGNOFF OPEN on the bare rings' LVS alone. No bench measures a bank yet.

## Guard ring

`guard_ring` draws one closed ring of contacted diffusion with Metal1 over it. The p kind is p+ diffusion under pSD, which ties the substrate. The n kind is n+ diffusion in an n-well. The same drawing code puts a ring around a switch-resistor segment.

| port | function |
|---|---|
| `ring` | the ring's Metal1, labelled once on the bottom side |

| parameter | meaning | least |
|---|---|---|
| `kind` | `"p"` or `"n"` | |
| `inner_width`, `inner_height` | opening of the ring | 0.5 |
| `ring_width` | width of the diffusion, `None` for the least | 0.30 |

| cell | kind | opening W x H | ring width | area (um2) |
|---|---|---|---|---|
| `gr_p_small` | p | 2.0 x 2.0 | 0.30 | 11.156 |
| `gr_n_medium` | n | 6.0 x 4.0 | 0.30 | 53.464 |
| `gr_p_large` | p | 12.0 x 10.0 | 0.60 | 166.44 |

The areas of both tables are the `area_um2` figures of `signoff run signoff/primitives.toml` on commit e3aefd5 (2026-12-23). That run ended SIGNOFF OPEN, because its LVS can't judge a cell with no device, which a bare ring is. The item is listed in `signoff/pending` and `make check-layout` stands in for it.

## Common-centroid pair

`common_centroid_pair` draws two matched 3.3 V MOS devices, a and b, as one row of single-finger islands in the order A B B A, repeated, so that both devices share the row's centre. Fingers in the right half have their source on the right. A dummy of the same W and L sits at each row end, with gate, source and drain tied to `b`. The sources stay apart, so the PGA's degeneration bank can sit between them, and the caller joins them where a common source is wanted.

| port | function |
|---|---|
| `da`, `db` | drains, Metal2 rails below the row |
| `ga`, `gb` | gates, Metal2 rails above the row |
| `sa`, `sb` | sources, Metal2 rails below the drain rails |
| `b` | substrate (NMOS) or n-well (PMOS), a Metal2 rail over a p+ or n+ tie strip along the row |
| `ring` | only for an n ring around NMOS or a p ring around PMOS |

| parameter | meaning | least |
|---|---|---|
| `kind` | `"n"` (sg13_hv_nmos) or `"p"` (sg13_hv_pmos in its own n-well) | |
| `w`, `l` | width and length of one finger | 0.3, 0.45 (n) or 0.4 (p) |
| `fingers` | fingers of each device, 2, 4 or 8 | |
| `ring`, `ring_width`, `ring_inner` | as for the switch-resistor segment; a ring on the bulk replaces the tap strip and is joined to the bulk rail | |

| cell | kind | W x L | fingers | ring | dummy row | area (um2) |
|---|---|---|---|---|---|---|
| `cc_small` | n | 2.0 x 0.5 | 2 | none | nmos, 6 gates | 85.649 |
| `cc_medium` | p | 3.0 x 0.5 | 4 | none | pmos, 10 gates | 172.14 |
| `cc_large` | n | 4.0 x 1.0 | 8 | none | nmos, 18 gates | 397.59 |
| `cc_medium_nring` | p | 3.0 x 0.5 | 4 | n (on `b`) | pmos, 10 gates | 288.53 |

The rails are stacked, so the wiring of a and b is not balanced. In the extraction of `cc_large` the drains carry 12.05 fF (a) and 17.89 fF (b), and the gate-to-drain coupling is 1.53 fF against 0.94 fF. Only a linear gradient along the row is cancelled.

## Current mirror

`current_mirror` draws one row of single-finger devices: a dummy, ratio output fingers, the two reference fingers, ratio output fingers and a dummy. The output therefore carries ratio times the reference current, and the reference drains sit together in the middle. Gates run up to a Metal1 gate rail above the row. Sources and drains drop to Metal2 rails below it (`s`, `out`, `ref`, nearest first).

| port | function |
|---|---|
| `ref` | reference drain, and the gate too when `diode = True` |
| `out` | output drain |
| `g` | gate, only when `diode = False` |
| `s` | sources |
| `b` | bulk, a Metal1 rail over a p+ (n) or n+ (p) tie strip |
| `ring` | only for a ring on its own net |

With `diode = True` the reference drains are tied to the gate rail in the cell, and the cell has no `g` port. Two ports on one net are refused by the sign-off LVS ("the ports ref and g are shorted"), so the gate is reached through `ref`. The PGA drives its mirror gates from elsewhere and uses `diode = False`, which keeps `g`.

| parameter | meaning | least |
|---|---|---|
| `kind` | `"n"` or `"p"` | |
| `w`, `l` | width and length of one finger | 0.3, 0.45 (n) or 0.4 (p) |
| `ratio` | 1, 2 or 4 | |
| `diode` | reference drain tied to the gate in the cell | |
| `ring`, `ring_width`, `ring_inner` | as for the switch-resistor segment | |

| cell | kind | W x L | ratio | diode | ring | dummy row | area (um2) |
|---|---|---|---|---|---|---|---|
| `cm_small` | n | 2.0 x 1.0 | 1 | on | none | nmos, 6 gates | 74.884 |
| `cm_medium` | p | 3.0 x 1.5 | 2 | on | none | pmos, 8 gates | 165.76 |
| `cm_large` | n | 4.0 x 2.0 | 4 | off | none | nmos, 12 gates | 289.21 |
| `cm_medium_pring` | n | 3.0 x 1.5 | 2 | on | p (on `b`) | nmos, 8 gates | 196.01 |

## MOS row

`mos_row` draws one row of single-finger 3.3 V MOS islands, one for each (drain, gate, source) tuple of `fingers`, left to right, with a dummy of the same W and L at each end. It holds the PGA's multi-finger devices, mirrors, cascodes, MOS capacitors and small logic, and every net named in the list becomes a port. The islands are 0.4 um apart, as in the common-centroid pair. An island whose centre lies left of the row's centre, or on it, has its source column on the left, and an island right of the centre has it on the right. A finger list and its mirror image therefore give mirror-image cells, except for the centre island of an odd row whose drain and source differ.

Each gate has a poly pad and contact above its island. Gate nets run on Metal2 rails above the row, and source and drain nets on Metal2 rails below it, each rail a pin labelled with its net. Gates rise to their rails in Metal1 and columns drop to theirs, with one Via1 each. A net that is both a gate and a source or drain (a diode) has one rail, below the row. Its gate is strapped in Metal1 to a column of the same net on its own island, and a gate on an island without one reaches the net through a plain Metal2 rail above the row, with no label, that also joins the gates of the net that are strapped. Every terminal on the bulk net is tied to the bulk in the cell and gets no rail, and so are the gate, drain and source of both dummies.

The bulk is a contacted tie strip along the row, above the gate rails: a p+ substrate tie for `kind = "n"`, and an n+ well tie for `kind = "p"` with NWell over the row and the strip. A Metal2 rail labelled with the bulk's name runs over the strip. A ring on the bulk (a p ring around NMOS, an n ring around PMOS) takes the strip's place: the bulk rail is carried to the ring's left and right sides, and the label sits on the ring. A ring on another net keeps the strip and adds the port `ring`. One ThickGateOx cover lies over the cell.

| port | function |
|---|---|
| nets of `fingers` | in order of first appearance, taking drain, gate and source of each finger from left to right, with the bulk left out |
| the bulk's name | the Metal2 rail over the tie strip, or the ring's Metal1 under a ring on the bulk |
| `ring` | only for an n ring around NMOS or a p ring around PMOS |

| parameter | meaning | least |
|---|---|---|
| `kind` | `"n"` (sg13_hv_nmos) or `"p"` (sg13_hv_pmos) | |
| `w`, `l` | width and length of one finger | 0.3, 0.45 (n) or 0.4 (p) |
| `fingers` | a list of (drain, gate, source) net names, one per island | one finger |
| `bulk` | name of the bulk net, `"b"` by default | |
| `ring`, `ring_width`, `ring_inner` | as for the switch-resistor segment | |

Net names must be non-empty strings without spaces. A cell with a ring on its own net refuses a net named `ring`, and `ring_width` or `ring_inner` without a ring is refused. The netlist holds one `sg13_hv_nmos` or `sg13_hv_pmos` instance per island in row order, each with the finger's W and L and `ng=1`, and the dummies as (bulk, bulk, bulk, bulk).

The coordinates below are in um, from the left edge of the left dummy's diffusion (x) and the bottom edge of the diffusion (y), with islands counted from k = 0 for the left dummy. A ring is drawn around the row and leaves these places as they are.

| shape | x | y |
|---|---|---|
| island k diffusion | k (l + 1.08) to k (l + 1.08) + l + 0.68 | 0 to w |
| gate via of island k | centred on k (l + 1.08) + 0.34 + l/2 | |
| source and drain vias of island k | centred on k (l + 1.08) + 0.15 and k (l + 1.08) + l + 0.53 | |
| gate rail on track t | its span | w + 0.66 + 0.7 t to w + 1.06 + 0.7 t |
| source and drain rail on track t | its span | -0.7 - 0.7 t to -0.3 - 0.7 t |
| tie strip | the row | 1.0 high, 0.3 above the highest rail above the row (from w + 0.66 with none) |
| bulk rail | the row | 0.4 wide, centred in the tie strip |

Every rail is 0.4 um wide. A rail spans the x range of its own vias, 0.145 um past the outermost via centres, and is stretched evenly at both ends to at least 1.2 um. Rails above and rails below take their tracks separately. The rails of one side are ordered by the distance of their centre from the row's centre, ties by net name, and each takes the lowest track on which both its span and the span's mirror image about the row's centre are 0.3 um or more from the rails already on that track. A mirror-image finger list thus gets mirror-image rails. The vias on vertical Metal1 wires have 0.01 um of Metal1 at their sides (V1.c) and the 0.05 um endcap above and below, so that a column's via stays M1.b clear of the gate wire beside it at the least l.

| cell | kind | W x L | fingers | bulk | ring | dummy row | area (um2) |
|---|---|---|---|---|---|---|---|
| `mr_n_small` | n | 0.3 x 0.45 | (y a vss) (y c vss) (k y vss) | `vss` | none | nmos, 5 gates | 44.399 |
| `mr_n_medium` | n | 1.0 x 4.0 | (out ref vss) (ref ref vss) (ref ref vss) (out ref vss) | `vss` | none | nmos, 6 gates | 166.08 |
| `mr_p_large` | p | 2.0 x 2.0 | (xa pb vdd) x 3, (pb pb vdd), (vc pb vdd), (xb pb vdd) x 3 | `vdd` | n (on `vdd`) | pmos, 10 gates | 376.68 |
| `mc_n_medium` | n | 5.0 x 4.5 | (vss ga vss) (vss gb vss) | `vss` | none | nmos, 4 gates | 210.45 |
| `mr_n_medium_pring` | n | 1.0 x 4.0 | as `mr_n_medium` | `vss` | p (on `vss`) | nmos, 6 gates | 224.92 |
| `mr_n_small_nring` | n | 0.3 x 0.45 | as `mr_n_small` | `vss` | n (port `ring`) | nmos, 5 gates | 122.07 |

`mr_n_small` holds the pull-downs of a two-input NOR (gates `a` and `c`, output `y`) and of an inverter driven by `y`, `mr_n_medium` a 1:1 mirror whose diode-connected reference sits in the middle, `mr_p_large` a PMOS load with the diode `pb` beside the centre, and `mc_n_medium` two MOS capacitors from `ga` and `gb` to `vss`. The areas are the `area_um2` figures of `signoff run signoff/primitives.toml` on commit f3ffc52 (2026-12-23), in which DRC, LVS and extraction passed on all six cells and the run ended SIGNOFF OPEN on the bare rings' LVS alone.

## Matched resistor string

`resistor_string` draws equal rhigh or rppd segments side by side in one row and joins them in series in Metal1, alternately across the top and bottom heads. One dummy body of the same W and L sits at each end of the row, with both heads strapped to a Metal1 rail under the row that carries `b`. The bodies are 0.36 um apart, where the pSD, nSD, SalBlock and EXTBlock of neighbours merge. The segments are placed in plain order, so a linear gradient along the row adds to the tap error.

| port | function |
|---|---|
| `t0`, `tN` | ends of the string |
| `t1` to `tN-1` | taps, each on the strap between two segments |
| `b` | body terminal of every resistor and both dummies, tied to a p+ substrate tie, or to the p+ ring when `ring = "p"` |
| `ring` | n-well ring, only when `ring = "n"` |

| parameter | meaning | least |
|---|---|---|
| `model` | `"rhigh"` or `"rppd"` | |
| `w`, `l` | width and length of one segment | rhigh 0.5, 0.96; rppd 0.5, 0.5 |
| `segments` | 2, 4 or 8 | |
| `ring`, `ring_width`, `ring_inner` | as for the switch-resistor segment | |

| cell | model | W x L | segments | ring | dummy row | area (um2) |
|---|---|---|---|---|---|---|
| `rs_small` | rhigh | 1.0 x 4.0 | 2 | none | rhigh, 4 bodies | 40.186 |
| `rs_medium` | rppd | 1.0 x 8.0 | 4 | none | rppd, 6 bodies | 93.542 |
| `rs_large` | rhigh | 1.0 x 4.0 | 8 | none | rhigh, 10 bodies | 92.736 |
| `rs_medium_pring` | rppd | 1.0 x 8.0 | 4 | p (on `b`) | rppd, 6 bodies | 123.54 |

The areas of the three tables above are the `area_um2` figures of `signoff run signoff/primitives.toml` on commit e3aefd5 (2026-12-23), which ended SIGNOFF OPEN on the bare rings' LVS alone. Beside the commit before it, the segments and strings are smaller by the ThickGateOx cover they no longer carry, and the mirrors larger by up to 1.7 %, because the tie's Metal1 now covers its whole diffusion and the tie sits 0.1 um lower.

## Mismatch limits

`ganlay/mismatch.py` reads the kit's local variation from its ngspice model files at run time. Every sg13_hv_nmos or sg13_hv_pmos instance draws a threshold shift and a mobility factor whose sigmas are A / sqrt(W L), and its W and L each move by 3 nm. The netlists hold one instance per finger, so each finger draws its own.

| device | A_VT (mV um) | A_mobility (% um) |
|---|---|---|
| sg13_hv_nmos | 7 | 0.5 |
| sg13_hv_pmos | 4.5 | 0.4 |

An rhigh or rppd body scales its sheet resistance by exp(0.01 n smm_rsh / sqrt(W L)) and moves its width by n smm_w / sqrt(L) and its length by n smm_l / sqrt(W), in um, with W the model's width (0.04 um under the drawn width for rhigh, 0.006 um over it for rppd). smm_rsh is 5 %um for rhigh and 1.5 %um for rppd, smm_w and smm_l are 0.01 um^1.5, and the heads do not vary. Note that the kit draws each n with mean 1 rather than 0, so every resistor of a sample sits one sigma high, which leaves ratios alone. This reading of the model card was held against Monte Carlo runs of single bodies: three runs of 3,000 rhigh 1 x 4 um bodies gave relative sigmas of 2.52 to 2.58 % against 2.55 % from the formula, and two runs of 1,000 rppd 1 x 8 um bodies gave 0.63 % against 0.62 %.

The hand sigmas are

- mirror, relative sigma of Iout / (ratio Iref): sqrt((gm/Id sVT)^2 + sB^2) sqrt(1/n_ref + 1/n_out),
- pair, sigma of the offset: sqrt(2/n (sVT^2 + (sB / (gm/Id))^2)),
- string, sigma of V(tk) / V(tN): sR sqrt(k (N - k) / N^3), divided by k/N for the printed figure,

with sVT and sB those of one finger and n the fingers of one device. sB holds the mobility term and the gate-voltage change that 3 nm of W and of L cause at fixed current, times gm/Id. gm/Id and both slopes come from an operating point of one finger in the kit's typical model at the bench's bias. At L = 0.5 um the length slope is 2.6 times what W/L alone gives, because the threshold rolls off with L. Without it, the pair sigma came out 7 to 8 % under a 300-sample Monte Carlo of `cc_small` and `cc_medium`, and with it 4 to 5 % under.

The benches run at a reference or tail current of 10 uA per mirror reference and 40 uA per pair tail. The mirror holds its output drain at the reference's drain voltage, so the figure is the matching alone. The string has t0 at ground and tN at 1 V. The pair's offset is the gate-voltage difference at which the two drain currents cross, found by a DC sweep of one gate.

A row over 30 samples holds every sample within the nominal value +/- (S + 1.2 z sigma). z = 4.15 is the bound within which 30 normal draws all fall with probability 0.999, and 1.2 lets the Monte Carlo sigma exceed the hand sigma by 20 %. S is the systematic error allowed beside mismatch, from the sheet resistances of the kit's Magic extraction rules.

| primitive | S | derivation |
|---|---|---|
| mirror | 0.5 % | Both drains sit at one voltage, so only the `s` rail counts. An output source that lies R further along the rail than the reference's loses gm/Id x I x R, with gm/Id at most 8.6 /V and up to 50 uA in the rail, so 0.5 % allows 11 ohm (about 110 squares of Metal2 at 0.103 ohm/sq). |
| string | 0.1 % | Taps carry no current and the junctions are drawn alike, so only the wires from the end segments to t0 and tN and the two halves of each tap strap count. Extracted with resistance, they move the taps of the catalogue by at most 0.006 % (see below). |
| pair | 0.2 mV | Each source path carries 20 uA, so 0.2 mV allows 10 ohm between the two. |

The mirror rows at every corner hold 1 +/- S alone. A missing output finger moves the ratio by at least 12.5 % and fails them.

The sigma rows (`cm_small` ratio, `rs_large` middle tap, `cc_medium` offset) hold the sigma of the 30 samples between 1/1.5 and 1.5 times the hand sigma, which compares the hand figure with Monte Carlo tightly enough to catch a factor of 2. From the chi distribution with 29 degrees of freedom, a correct hand sigma fails with probability 0.44 %, a Monte Carlo sigma twice the hand sigma passes with probability 2.8 %, and one half of it with 0.6 %. These probabilities were computed twice, once in the derivation and once from the regularized gamma function. `scripts/mismatch_rows.py` writes every row into `signoff/mismatch.rows.toml`, and a test fails if the committed rows differ from a fresh run.

## Mismatch figures

The figures below are those of `signoff run signoff/primitives.toml` on commit e3aefd5 (2026-12-23), on the extracted netlists, 30 samples with fixed seeds at tt. Every row was met.

| cell | figure | hand sigma | sigma of 30 samples | limits | worst sample |
|---|---|---|---|---|---|
| `cm_small` | Iout / Iref | 0.0426 | 0.0482 | 0.783 to 1.217 | 0.916 |
| `cm_medium` | Iout / (2 Iref) | 0.00906 | | 0.949 to 1.051 | 0.982 |
| `cm_large` | Iout / (4 Iref) | 0.0155 | | 0.917 to 1.083 | 1.032 |
| `cm_medium_pring` | Iout / (2 Iref) | 0.0231 | | 0.879 to 1.121 | 0.935 |
| `rs_small` | every tap over k/N | 0.0181 (middle) | | 0.909 to 1.091 | 0.954 |
| `rs_medium` | every tap over k/N | 0.00312 (middle) | | 0.972 to 1.028 | 0.987 |
| `rs_large` | every tap over k/N | 0.00902 (middle) | 0.00755 (middle) | 0.88 to 1.12 | 1.070 |
| `rs_medium_pring` | every tap over k/N | 0.00312 (middle) | | 0.972 to 1.028 | 0.988 |
| `cc_small` | offset (mV) | 7.19 | | -35.98 to 35.98 | 14.98 |
| `cc_medium` | offset (mV) | 2.78 | 2.28 | -14.06 to 14.06 | -5.13 |
| `cc_large` | offset (mV) | 1.76 | | -8.94 to 8.94 | 3.08 |
| `cc_medium_nring` | offset (mV) | 2.78 | | -14.06 to 14.06 | -5.07 |

Without mismatch the mirror ratios lay within 0.04 % of nominal at every corner and the pair offsets within 0.006 mV at tt. The strings are extracted with resistance. Each end port reaches its segment through 5.0 ohm of Metal1, and each tap port sits in the middle of its strap, 5.25 ohm (`rs_medium`) to 5.29 ohm (`rs_small`, `rs_large`) from either segment. The string current passes through all of these wires, and each tap port reads the middle of its strap, so for tap k of N segments of R the figure is (k R + 5.0 + (2k - 1) 5.25) / (N R + 10.0 + (N - 1) 10.5) over k/N. For the first tap of `rs_medium`, with R = 2125 ohm, this gives 1 - 5.9e-5, and `signoff sim signoff/primitives.toml string --corner tt --samples 0` on commit e3aefd5 read 0.99994. That is the largest departure of any catalogue tap from k/N, so the wiring takes 0.006 % of the 0.1 % allowance.

## Segment limits

The bench `benches/primitives/segment.sp` biases every catalogue segment with its gate at `vdd`, its bulk at ground and its ends at 1.005 V and 0.995 V. It prints the resistance between the ends (`r_<size>_kohm`) and the share of the two switches in it (`share_<size>`), taken from the voltages at the resistor's heads. `signoff` runs it on the extracted netlists at every corner of the primitives' specification.

The limits follow from the sizing rule. At tt the switches take a share s of the segment, and the rule sets s to 0.5. The rule is held within 0.05, which leaves room for the 5 nm width grid and the extracted wiring, so the tt rows are

- share between 0.45 and 0.55,
- resistance between R / 0.55 and R / 0.45, where R is the resistor alone.

R is calculated from the kit's rhigh model: the sheet resistance of the corner (1360 ohm/sq typical, 1700 worst, 1020 best), an electrical width 0.08 um narrower than drawn, 80 ohm um for each head, and the temperature law 1 - 2300e-6 dT + 2.1e-6 dT^2 from 27 C. For `sr_medium` at tt this gives 1360 x 6 / 0.92 + 2 x 80 = 9030 ohm, so the resistance row runs from 16.41 to 20.07 kohm. A sheet resistance off by a factor of 2 would put the segment outside this band.

At another corner the switches' on-resistance moves against its tt value by a factor k, and the resistor by its own corner and temperature. The switches are then s / (1 - s) times the tt resistor, times k, and the band of each row is the least and greatest of the four combinations of s (0.45, 0.55) and the ends of k. The range of k is set from the plan's estimate that the switches rise by about 1.7 times from tt to the slow, hot, low-supply corner, widened for the longer switches and the threshold spread:

| process | k |
|---|---|
| tt | 1 |
| ss | 1 to 2.5 |
| ff | 0.4 to 1 |

`scripts/segment_rows.py` computes every band this way from the catalogue and the kit's model files and writes `signoff/segment.rows.toml`, which `signoff/primitives.toml` includes. A test re-runs the derivation and fails if the committed rows differ. The corner bands are wide on purpose. They catch a switch that is not on or a resistor that is broken, while the tt rows hold the sizing rule itself.

## Segment figures

The figures below are those of the run on commit e3aefd5, on the extracted netlists with resistance, and equal those of commit ef95e25, before the segments lost their ThickGateOx cover, to the printed digit. Every row was met.

| cell | corner | resistance (kohm) | limits | share | limits |
|---|---|---|---|---|---|
| `sr_small` | tt | 13.729 | 12.35 to 15.11 | 0.506 | 0.45 to 0.55 |
| `sr_small` | slow_hot | 19.541 | 12.24 to 27.46 | 0.658 | 0.453 to 0.757 |
| `sr_small` | fast_cold | 10.386 | 8.24 to 14.34 | 0.422 | 0.269 to 0.58 |
| `sr_medium` | tt | 18.108 | 16.41 to 20.07 | 0.502 | 0.45 to 0.55 |
| `sr_medium` | slow_hot | 25.696 | 16.32 to 36.53 | 0.652 | 0.452 to 0.756 |
| `sr_medium` | fast_cold | 13.638 | 10.88 to 18.97 | 0.420 | 0.271 to 0.583 |
| `sr_large` | tt | 14.347 | 13.02 to 15.92 | 0.501 | 0.45 to 0.55 |
| `sr_large` | slow_hot | 21.325 | 12.96 to 28.99 | 0.667 | 0.452 to 0.756 |
| `sr_large` | fast_cold | 10.359 | 8.61 to 15.03 | 0.395 | 0.272 to 0.583 |

`sr_medium_pring` and `sr_medium_nring` gave the same figures as `sr_medium` to the last printed digit, so the rings add no measurable resistance.

The tt figure is held against the hand calculation in `tests/test_segment.py`, which runs the bench with ngspice on the generators' netlists. The resistor's part of the simulated segment, r (1 - share), must lie within 2 % of R, and the whole segment within 10 % of 2R. At `slow_hot` the same test holds the resistor's part against R at the worst sheet resistance and 125 C, and requires the share to rise, which catches a share taken from the wrong nodes. On the schematic `sr_medium` reads 18.037 kohm at tt, and its resistor part, 18.037 x (1 - 0.49938) = 9.029 kohm, is within 0.01 % of the hand figure of 9.030 kohm. The switches' k at ss read from the run is about 1.85 for the 0.45 um switches and 1.98 for the 0.9 um switches of `sr_large`, close to the edge of the assumed range, so the range should be revisited if longer switches are used.

## Layout check

`python3 -m ganlay.layout_check` (run over the whole catalogue by `make check-layout`) reads each GDS and its catalogue entry. A cell that states a ring fails unless one loop of diffusion of that kind has an opening that holds every gate and resistor body, Metal1 covers the loop without a break, and each of its four sides carries contacts. A missing or unreadable GDS, a missing cell and a missing layer fail as well.

A cell that states dummy rows is held to them kind by kind. Gates (GatPoly over Activ) are nmos outside NWell and pmos inside it, and resistor bodies (PolyRes) are rhigh where nSD covers them and rppd where only pSD does, as the kit's PCells draw them. Devices of one kind whose y ranges overlap form a row, and rows are matched bottom to top with the stated `Row` records. The cell fails unless it holds exactly the stated number of rows of each kind, every row holds `count` devices of one W and L, and both outermost devices are dummies. A dummy has its gate and both source and drain pieces, or both resistor heads, on the net that carries the rail's label in the top cell, and it shares neither its Activ island nor a resistor head with another device. Nets are traced over poly, diffusion split by the gates, Cont, Metal1, Via1, Metal2, Via2 and Metal3. A missing rail label fails. A block's placed cells carry no text, so for a block the check is given the top cell (`--top pga`): each cell must be placed there exactly once, its nets are traced through the whole block, and the rail is the net that carries the top cell's label of that name.

The check prints one `pass` or `fail` line per cell and exits 1 on any failure. It must read the GDS in a process where the SG13_dev library is not loaded, as the command line does, because KLayout redraws library cells from a loaded library when it reads a file and would hide an edit to a stored PCell.

## Random-size draw

`make draw SEED=n COUNT=n` draws COUNT random legal sizes of every primitive from the seed (`ganlay/draw.py`), builds them into `build/draw`, runs the layout check on them and then `signoff run build/draw/primitives.toml`, a configuration of their own named `primitives-draw`. Each drawn cell must fit in the PGA's area budget of 0.01 mm2, and a bench for each primitive holds its figures at tt without mismatch: the resistor part of each segment within 3 % of the hand figure, every string tap within 1 % of k/N, every mirror ratio within 2 % of nominal with both drains at one voltage, and every pair offset within 1 mV with both halves diode-connected at equal currents. A drawn segment bank has two to eight units whose gate nets are drawn from `ga` to `gd`, states its p ring and its three dummy rows, and has no bench of its own. The configuration file is named `primitives.toml`, so that the open items of the primitives configuration stand for it too. The draw is a score and never gates CI.

`make draw SEED=7 COUNT=3` on commit 3988a0c (2026-12-23) drew 15 cells. All 15 passed the layout check, DRC and extraction, all 38 rows were met, and LVS matched the 12 cells with devices. The run ended SIGNOFF OPEN, because the three bare rings can't be judged by LVS (see `signoff/pending`). `make draw SEED=23 COUNT=6` on the same commit drew 30 cells with the same outcome: every cell passed the layout check, DRC and extraction, all 63 rows were met, and only the six bare rings were left open in LVS.

`make draw SEED=41 COUNT=3` and `make draw SEED=59 COUNT=6` on commit e3aefd5 (2026-12-23), with the strings extracted with resistance, drew 15 and 30 cells. Every cell passed the layout check, DRC and extraction, all 34 and 67 rows were met, and LVS matched the 12 and 24 cells with devices. Both runs ended SIGNOFF OPEN on the bare rings' LVS alone.

MOS rows are drawn after every other primitive, so a seed draws the same sizes of the others as before they were added. A drawn row has 1 to 30 fingers whose nets are picked from the bulk and up to six more, at least one of them not the bulk, and its stated dummy row counts both dummies. `make draw SEED=41 COUNT=3` and `make draw SEED=59 COUNT=6` on commit f3ffc52 (2026-12-23) drew 18 and 36 cells, among them 3 rows of 11 to 25 fingers and 6 rows of 5 to 26 fingers, with both ring kinds and none. Every cell passed the layout check, DRC and extraction, all 37 and 73 rows were met, and only the bare rings were left open in LVS.

## Kit LVS deck

Every cell also has a CDL view, `build/cdl/{cell}.cdl`, which `ganlay.netlist` writes from the same parameters as the SPICE netlist. Its devices are M and R lines with the kit's model names, as the kit's KLayout LVS deck reads them. That deck drops a device whose terminals all lie on one net from the layout's netlist, so the view leaves out every dummy whose terminals are all tied to `b`, while the SPICE netlist keeps it for simulation. The deck compares W and L: a copy of the `cc_small` view with W = 2.1 um in place of 2 um did not match, and neither did copies of the `cm_small` and `rs_small` views that kept their dummies.

`make kit-lvs` (after `make cells`) runs the deck once for each cell, as

```sh
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/CELL.gds \
    --netlist=build/cdl/CELL.cdl --topcell=CELL --run_dir=build/kit-lvs/CELL
```

with the deck's other options at their defaults (flat mode, netlist simplification on), and prints `match` or `differ` with the deck's outcome line. The deck exits with 0 whether or not the netlists match, so `scripts/kit_lvs.sh` reads the Status and Mode lines of its summary, and a missing view, a missing summary or a non-zero exit counts as a difference. The run is a record for designers who verify with that deck. It gates nothing, CI does not run it, and `signoff` stays the sign-off.

`make kit-lvs` on commit e3aefd5 (2026-12-23) gave

| cells | result |
|---|---|
| `sr_small`, `sr_medium`, `sr_large`, `sr_medium_pring`, `sr_medium_nring` | match |
| `rs_small`, `rs_medium`, `rs_large`, `rs_medium_pring` | match |
| `cc_small`, `cc_medium`, `cc_large`, `cc_medium_nring` | match |
| `cm_small`, `cm_medium`, `cm_large`, `cm_medium_pring` | match |
| `gr_p_small`, `gr_n_medium`, `gr_p_large` | differ: "Netlists don't match" |

A bare ring holds no device, and the deck's extracted netlist then holds no circuit at all, which it does not match with the view's empty subcircuit and its port `ring`. The three rings are listed in `signoff/pending`, and `make check-layout` and the ring port test of `tests/test_ports.py` stand in for them, as they do for `signoff`'s LVS. On the same commit, `make kit-lvs BUILD=build/draw` ran after each of the two draws above, with the same result for the same reason.

| draw | match | differ |
|---|---|---|
| `SEED=41 COUNT=3` | `sr_draw_0` to `_2`, `rs_draw_0` to `_2`, `cc_draw_0` to `_2`, `cm_draw_0` to `_2` (12 cells) | `gr_draw_0` to `_2` |
| `SEED=59 COUNT=6` | `sr_draw_0` to `_5`, `rs_draw_0` to `_5`, `cc_draw_0` to `_5`, `cm_draw_0` to `_5` (24 cells) | `gr_draw_0` to `_5` |

The draw of seed 41 holds rhigh strings only and that of seed 59 rppd strings only, and between them every ring kind around every primitive.

`sh scripts/kit_lvs.sh build sb_small sb_medium sb_large` on the commit that added the segment banks matched all three.

`make kit-lvs` on commit f3ffc52 (2026-12-23) matched the six MOS rows of the catalogue (`mr_n_small`, `mr_n_medium`, `mr_p_large`, `mc_n_medium`, `mr_n_medium_pring`, `mr_n_small_nring`) and every other cell as in the table above, and the three bare rings differed.

The layouts of the commit before (e42ced2), with the kit's ptap1 and ntap1 and one ThickGateOx cover over every cell, did not match with these views: `sr_small`, `rs_small`, `cm_small` and `cc_medium` were run, and all four differed.
