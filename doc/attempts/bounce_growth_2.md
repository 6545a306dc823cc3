# bounce_growth, attempt 2: output inverters N 1.5 um

A committed record of an attempt at the row `bounce_growth` (growth of clock to Q under the 120 mV supply step, at most
35%) on the drawn design: the column on 3.05 um rows with its lighter read bitline (RBL 17.6 fF), the NAND3-NOR2
decoder, the replica with its reset on both lines. The aim (design review R23) is 2.835 ns bounced at ss_cold, 35%
over an unbounced 2.1 ns; the row itself holds the growth over each corner's own unbounced read.

## The change

Aimed at the crossing-to-Q segment (+51%): the NMOS of both output inverters (DOUT and DOUTB, kept identical) from 1.0 to 1.5 um in cells/ccpc.sch and in the drawing (layout/column.tcl, WN), which lowers the trip that the slow rising line must reach; DRC clean and LVS matched (signoff run signoff/column.toml --only drc; signoff extract signoff/column.toml column). The inverter gates add 0.5 um of NMOS gate to each read bitline.

The change as a patch on commit 34254fa: `doc/attempts/bounce_growth_2.patch` (applied to a copy of the tree, never
committed to the product).

## The commands

On a copy of commit 34254fa with the patch applied (git worktree; `make cells layout` first):

    signoff sim signoff/linebuffer.toml bounce --corner ss_cold,fs_cold -j 2 --out build/bounce
    make segments SEGMENTS_RECORD=/tmp/att2.segments.txt

Run on 2026-12-25. Figures from the extracted column (the patched drawing where the patch touches it), the replica,
decoder, write drivers and timing block as schematics.

## The figures

Clock 50% to Q 50%, whole macro, the `bounce` bench:

| corner | unbounced worst (ns) | bounced worst (ns) | growth | read errors |
|---|---|---|---|---|
| ss_cold | 1.8950 | 2.7499 | 45.11% | 0 |
| fs_cold | 1.4893 | 2.0178 | 35.49% | 0 |

The design without the patch (commit 7326b34, whose read path is 34254fa's: the replica's reset, changed between them,
is not on the path from the clock to Q), the same command: ss_cold 1.9130 ns unbounced, 2.7670 ns bounced, growth
44.64%; fs_cold 1.5065 ns, 2.0316 ns, 34.86%; no read error.

Each case at ss_cold (the step's start, its direction):

- bounce case 1 (clock edge, down): clock to Q 2.750 ns, growth 45.1%
- bounce case 2 (clock edge, up): clock to Q 1.431 ns, growth -24.5%
- bounce case 3 (RWL 50%, down): clock to Q 2.528 ns, growth 33.4%
- bounce case 4 (RWL 50%, up): clock to Q 1.563 ns, growth -17.5%
- bounce case 5 (mid-fight, down): clock to Q 2.304 ns, growth 21.6%
- bounce case 6 (mid-fight, up): clock to Q 1.657 ns, growth -12.6%

Each case at fs_cold:

- bounce case 1 (clock edge, down): clock to Q 2.018 ns, growth 35.5%
- bounce case 2 (clock edge, up): clock to Q 1.177 ns, growth -21.0%
- bounce case 3 (RWL 50%, down): clock to Q 1.852 ns, growth 24.4%
- bounce case 4 (RWL 50%, up): clock to Q 1.277 ns, growth -14.3%
- bounce case 5 (mid-fight, down): clock to Q 1.736 ns, growth 16.6%
- bounce case 6 (mid-fight, up): clock to Q 1.341 ns, growth -10.0%

The segment table at ss, -40 C, on a static supply of 1.08 V and of 0.96 V (the `segments` bench, one loaded column,
no mismatch; ps):

```
== the segment table, ps: 1.08 V against 0.96 V (ss, -40 C)
figure | segments ss_cold | segments x_ss_cold_096 | difference
clk_to_read_qfall_ps | 182.2 | 220.1 | +20.801%
read_to_rwl_qfall_ps | 370.1 | 523.9 | +41.556%
read_to_rdl_qfall_ps | 295.8 | 410.3 | +38.709%
rwl_to_cross_qfall_ps | 568.7 | 900.9 | +58.414%
cross_to_q_qfall_ps | 783.8 | 1185.8 | +51.289%
clk_to_q_qfall_ps | 1904.8 | 2830.7 | +48.609%
clk_to_read_qrise_ps | 182.6 | 219.9 | +20.427%
read_to_rwl_qrise_ps | 362.9 | 514.3 | +41.719%
read_to_rdl_qrise_ps | 288.1 | 411.8 | +42.936%
rwl_to_cross_qrise_ps | 547 | 865.2 | +58.172%
cross_to_q_qrise_ps | 25.8 | 43.5 | +68.605%
clk_to_q_qrise_ps | 1118.3 | 1642.9 | +46.910%
largest difference 68.605%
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

The lower trip took 35 ps off the crossing-to-Q segment at 1.08 V (819 to 784 ps) and 49 ps at 0.96 V (1235 to 1186 ps),
but the heavier gate slowed the fight a little (548 to 569 ps): the unbounced worst at ss_cold moved from 1.913 to 1.895 ns
and the bounced from 2.767 to 2.750 ns. The growth stayed at 45.11% (ss_cold) and 35.49% (fs_cold). The output
inverter's trip falls with the supply, so the rising line still has to climb the same fraction of VDD; the segment's
sensitivity (+51%) is the pull-up's, not the inverter's. Not taken.
