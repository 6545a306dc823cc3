* The bench supply network shared by every deck: the ideal source vsrc (benches/stim/*.inc) reaches the macro's
* VDD pin through rsupply and lsupply (corner parameters of signoff/corners.toml).
Rs vsrc vs {rsupply}
Ls vs VDD {lsupply}
* The inductor's loss: 1 kohm across it. Its effect on the supply impedance is about |jwL|/1k: 0.06% at 1 GHz
* (a 0.5 ns edge), 0.6% at 10 GHz. Without it, ngspice stopped runs with 'timestep too small, trouble with
* node vs' at events it otherwise steps through (whole macro at fs_cold, leakage at ff_hot, one mismatch
* sample at tt; doc/design_notes.md, 2026-12-25). The source's current is still the VDD pin's current.
Rl vs VDD 1k
