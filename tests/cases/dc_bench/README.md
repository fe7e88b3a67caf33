# DC bench cases

Hand-written netlists that stand in for an extracted cell (each holds `.SUBCKT <cell>` with the
cell's pins), so that the DC bench (`resize_tspc.sim.function.compare_dc`) can be shown to fail just
past each of its limits:

- `tiehi_at_0p89.spice`, `tiehi_at_0p91.spice`: the tie-high output through a resistor divider at
  0.89 and 0.91 of VDD, one step either side of the 10% rail tolerance.
- `inv_is_a_buffer.spice`: two inverters under the name of the inverter: every state wrong.
- `fill_1p1nA.spice`, `fill_0p9nA.spice`: a resistor between the rails that draws 1.1 and 0.9 nA
  at 1.2 V, either side of the fill and tap cells' 1 nA row.
