# The rtspc row

Our choice for cells that sit beside entropy sources: a taller row than the kit's (3.78 um)
with wide, contacted guard bands under both rails. Every number below is computed from the
kit's rule values in `resize_tspc/common/tech.py` (read by rule name from the kit's
`sg13g2_tech_default.json`); `tech.check_row()` and `tests/test_inputs.py` re-check them.

| item | value | why |
|---|---|---|
| height | 5.04 um | 12 horizontal Metal1 tracks of 0.42 um; room for two contact rows under each rail and devices up to about 1.5 um wide in each half |
| SITE `rtspc_site` | 0.54 um wide, SYMMETRY Y | one contacted gate pitch: L 0.13 + 2 x Cnt.f 0.11 + Cnt.a 0.16 = 0.51 um, rounded up to a 0.27 um half-pitch grid so that pins sit on x = 0.27 + k x 0.54 |
| cell width | whole multiples of 0.54 um | abutment on the site grid |
| rails | Metal1, VSS centred on y = 0, VDD on y = 5.04, 0.64 um wide (kit: 0.44) | cover two Cont rows (2 x 0.16 + 0.18) with the M1.c1 end enclosure 0.05 |
| guard bands | Activ 0.64 um high under each rail, full cell width: p+ (pSD) under VSS, n+ in NWell under VDD | two Cont rows (Cnt.a 0.16, Cnt.b 0.18) with Cnt.c 0.07 enclosure; twice the contact rows of the kit's tie strips |
| band contacts | one Cont column per site, at the site centre | abutted or mirrored cells continue the column pitch (0.54 um >= Cnt.b) |
| NWell | from the row middle (y = 2.52) over the top edge, NW.e (0.24) past the n+ band, NW.c (0.31) past the sides | the same edge in every cell, so abutted cells give a straight NWell and flipped rows share it |
| pSD | PMOS half from the row middle; VSS band with pSD.c1 enclosure | straight implant edges when cells abut |
| pins | Metal1 pin shapes (8/2) with text (8/25), each holding a Via1 landing on a vertical track x = 0.27 + k x 0.54 | the block router reaches them from Metal2 |

## Tap policy

- Every cell carries its own segment of both guard bands, so any row of abutted cells has
  unbroken contacted p+ and n+ bands: no transistor is farther than half the row height from
  a tie, far inside the kit's latch-up limits (LU.a / LU.b: 20 um to a tie).
- `rtspc_tap` starts and ends every row: it closes both bands with vertical contacted bars at
  its sides (p+ rising from the VSS band, n+ hanging from the VDD band).
- No other tap spacing is needed; the block flow places `rtspc_tap` as the end cap of each row
  of the block, and the check layout (`resize_tspc/layout/arrays.py`) checks every cell between two taps.

## Checked

`make drc` runs the kit DRC (`run_drc.py --no_density`) over one layout holding every cell
alone, every cell between two tap cells, and the abutment array (every cell beside every
other, in both orientations, rows flipped in pairs so that they share rails). See
`reports/cells.md` and `reports/abutment.png`.
