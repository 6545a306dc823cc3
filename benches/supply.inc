* The bench supply network shared by every deck: the ideal source vsrc (benches/stim/*.inc) reaches the macro's
* VDD pin through rsupply and lsupply (corner parameters of signoff/corners.toml), in series.
Rs vsrc vs {rsupply}
Ls vs VDD {lsupply}
