# bounce_growth, attempt 3: both, and output PMOS 0.45 um

A committed record of an attempt at the row `bounce_growth` (growth of clock to Q under the 120 mV supply step, at most
35%) on the drawn design: the column on 3.05 um rows with its lighter read bitline (RBL 17.6 fF), the NAND3-NOR2
decoder, the replica with its reset on both lines. The aim (design review R23) is 2.835 ns bounced at ss_cold, 35%
over an unbounced 2.1 ns; the row itself holds the growth over each corner's own unbounced read.

## The change

Aimed at attempts 1 and 2 together, and the output inverters' PMOS from 0.60 to 0.45 um (WP in layout/column.tcl, the smallest that still covers its contacts), for the lowest trip on the rising line and the lightest inverter gate; DRC clean and LVS matched. The Q rise, which follows the stack-driven falling line, becomes slower (the weaker PMOS) but stays well inside the falling switch's time.

The change as a patch on commit 34254fa: `doc/attempts/bounce_growth_3.patch` (applied to a copy of the tree, never
committed to the product).

## The commands

On a copy of commit 34254fa with the patch applied (git worktree; `make cells layout` first):

    signoff sim signoff/linebuffer.toml bounce --corner ss_cold,fs_cold -j 2 --out build/bounce
    make segments SEGMENTS_RECORD=/tmp/att3.segments.txt

Run on 2026-12-25. Figures from the extracted column (the patched drawing where the patch touches it), the replica,
decoder, write drivers and timing block as schematics.

## The figures

Clock 50% to Q 50%, whole macro, the `bounce` bench:

| corner | unbounced worst (ns) | bounced worst (ns) | growth | read errors |
|---|---|---|---|---|
| ss_cold | 1.8303 | 2.6656 | 45.64% | 0 |
| fs_cold | 1.4340 | 1.9451 | 35.64% | 0 |

The design without the patch (commit 7326b34, whose read path is 34254fa's: the replica's reset, changed between them,
is not on the path from the clock to Q), the same command: ss_cold 1.9130 ns unbounced, 2.7670 ns bounced, growth
44.64%; fs_cold 1.5065 ns, 2.0316 ns, 34.86%; no read error.

Each case at ss_cold (the step's start, its direction):

- bounce case 1 (clock edge, down): clock to Q 2.666 ns, growth 45.6%
- bounce case 2 (clock edge, up): clock to Q 1.384 ns, growth -24.4%
- bounce case 3 (RWL 50%, down): clock to Q 2.449 ns, growth 33.8%
- bounce case 4 (RWL 50%, up): clock to Q 1.508 ns, growth -17.6%
- bounce case 5 (mid-fight, down): clock to Q 2.233 ns, growth 22.0%
- bounce case 6 (mid-fight, up): clock to Q 1.603 ns, growth -12.4%

Each case at fs_cold:

- bounce case 1 (clock edge, down): clock to Q 1.945 ns, growth 35.6%
- bounce case 2 (clock edge, up): clock to Q 1.135 ns, growth -20.9%
- bounce case 3 (RWL 50%, down): clock to Q 1.783 ns, growth 24.3%
- bounce case 4 (RWL 50%, up): clock to Q 1.230 ns, growth -14.2%
- bounce case 5 (mid-fight, down): clock to Q 1.671 ns, growth 16.5%
- bounce case 6 (mid-fight, up): clock to Q 1.289 ns, growth -10.1%

The segment table at ss, -40 C, on a static supply of 1.08 V and of 0.96 V (the `segments` bench, one loaded column,
no mismatch; ps):

```
== the segment table, ps: 1.08 V against 0.96 V (ss, -40 C)
figure | segments ss_cold | segments x_ss_cold_096 | difference
clk_to_read_qfall_ps | 152.1 | 185.2 | +21.762%
read_to_rwl_qfall_ps | 347.3 | 506 | +45.695%
read_to_rdl_qfall_ps | 277.8 | 396.4 | +42.693%
rwl_to_cross_qfall_ps | 560.5 | 887.9 | +58.412%
cross_to_q_qfall_ps | 778.6 | 1175.8 | +51.015%
clk_to_q_qfall_ps | 1838.5 | 2754.9 | +49.845%
clk_to_read_qrise_ps | 152.3 | 185.5 | +21.799%
read_to_rwl_qrise_ps | 348.3 | 486.2 | +39.592%
read_to_rdl_qrise_ps | 277.1 | 391.1 | +41.140%
rwl_to_cross_qrise_ps | 533.3 | 846.5 | +58.729%
cross_to_q_qrise_ps | 89.8 | 141.1 | +57.127%
clk_to_q_qrise_ps | 1123.7 | 1659.3 | +47.664%
largest difference 58.729%
```

Without the patch (doc/runs/segments.txt):

```
== the segment table, ps: 1.08 V against 0.96 V (ss, -40 C)
figure | segments ss_cold | segments x_ss_cold_096 | difference
clk_to_read_qfall_ps | 182.4 | 219.9 | +20.559%
read_to_rwl_qfall_ps | 369.5 | 525.4 | +42.192%
read_to_rdl_qfall_ps | 292.3 | 409.6 | +40.130%
rwl_to_cross_qfall_ps | 548.3 | 872.9 | +59.201%
cross_to_q_qfall_ps | 818.7 | 1235 | +50.849%
clk_to_q_qfall_ps | 1918.9 | 2853.2 | +48.689%
clk_to_read_qrise_ps | 182.5 | 220 | +20.548%
read_to_rwl_qrise_ps | 363.2 | 514.1 | +41.547%
read_to_rdl_qrise_ps | 287.6 | 411.3 | +43.011%
rwl_to_cross_qrise_ps | 529.8 | 839.7 | +58.494%
cross_to_q_qrise_ps | 23.9 | 39.2 | +64.017%
clk_to_q_qrise_ps | 1099.4 | 1613 | +46.716%
largest difference 64.017%
```

## What it shows

Together the levers took 83 ps off the unbounced worst at ss_cold (1.830 ns) and 101 ps off the bounced (2.666 ns): the
fastest read of the three, and the worst growth, 45.64% at ss_cold and 35.64% at fs_cold. No segment's sensitivity fell:
the decoder's stayed at 22% and 40 to 46%, the fight's at 58 to 59%, the rising line's at 51%. With the decoder, the
fight and the pull-up's rise all slowing by 40 to 60% between 1.08 and 0.96 V at -40 C, and no sizing in these attempts
changing those ratios, 35% at ss_cold is out of reach for this read path; the best figure stays the design's own,
44.64%. Not taken. The floor that matters to a user, every read right at the 3.5 ns sample under the step, is met with
the design as committed (no read error at ss_cold and fs_cold; the bounced worst 2.767 ns at ss_cold against the
3.2 ns floor).
