# bounce_growth, attempt 1: the read strobe and the line drivers' header at L 0.13 um

A committed record of an attempt at the row `bounce_growth` (growth of clock to Q under the 120 mV supply step, at most
35%) on the drawn design: the column on 3.05 um rows with its lighter read bitline (RBL 17.6 fF), the NAND3-NOR2
decoder, the replica with its reset on both lines. The aim (design review R23) is 2.835 ns bounced at ss_cold, 35%
over an unbounced 2.1 ns; the row itself holds the growth over each corner's own unbounced read.

## The change

Aimed at the decoder's two segments (CLK to READ +21%, READ to RWL +42% from 1.08 to 0.96 V): the READ inverter's PMOS (10 um, in cells/timing.spice) and the header PMOS of the decoder's line drivers (80 um, in cells/decoder.spice) from L 0.20 um to L 0.13 um, for more drive and less sag of the switched supply VR at the lower supply. Both devices are off in standby (clock low); at L 0.13 um they leak about four times as much as at 0.20 um (ff_hot), which the standby budget (1.14 uA, 1.112 uA measured) could not carry for the header: the attempt asks first whether the growth moves at all.

The change as a patch on commit 34254fa: `doc/attempts/bounce_growth_1.patch` (applied to a copy of the tree, never
committed to the product).

## The commands

On a copy of commit 34254fa with the patch applied (git worktree; `make cells layout` first):

    signoff sim signoff/linebuffer.toml bounce --corner ss_cold,fs_cold -j 2 --out build/bounce
    make segments SEGMENTS_RECORD=/tmp/att1.segments.txt

Run on 2026-12-25. Figures from the extracted column (the patched drawing where the patch touches it), the replica,
decoder, write drivers and timing block as schematics.

## The figures

Clock 50% to Q 50%, whole macro, the `bounce` bench:

| corner | unbounced worst (ns) | bounced worst (ns) | growth | read errors |
|---|---|---|---|---|
| ss_cold | 1.8587 | 2.6956 | 45.03% | 0 |
| fs_cold | 1.4561 | 1.9706 | 35.33% | 0 |

The design without the patch (commit 7326b34, whose read path is 34254fa's: the replica's reset, changed between them,
is not on the path from the clock to Q), the same command: ss_cold 1.9130 ns unbounced, 2.7670 ns bounced, growth
44.64%; fs_cold 1.5065 ns, 2.0316 ns, 34.86%; no read error.

Each case at ss_cold (the step's start, its direction):

- bounce case 1 (clock edge, down): clock to Q 2.696 ns, growth 45.0%
- bounce case 2 (clock edge, up): clock to Q 1.407 ns, growth -24.3%
- bounce case 3 (RWL 50%, down): clock to Q 2.477 ns, growth 33.3%
- bounce case 4 (RWL 50%, up): clock to Q 1.533 ns, growth -17.5%
- bounce case 5 (mid-fight, down): clock to Q 2.267 ns, growth 22.0%
- bounce case 6 (mid-fight, up): clock to Q 1.625 ns, growth -12.6%

Each case at fs_cold:

- bounce case 1 (clock edge, down): clock to Q 1.971 ns, growth 35.3%
- bounce case 2 (clock edge, up): clock to Q 1.155 ns, growth -20.7%
- bounce case 3 (RWL 50%, down): clock to Q 1.813 ns, growth 24.5%
- bounce case 4 (RWL 50%, up): clock to Q 1.251 ns, growth -14.1%
- bounce case 5 (mid-fight, down): clock to Q 1.701 ns, growth 16.8%
- bounce case 6 (mid-fight, up): clock to Q 1.308 ns, growth -10.2%

The segment table at ss, -40 C, on a static supply of 1.08 V and of 0.96 V (the `segments` bench, one loaded column,
no mismatch; ps):

```
== the segment table, ps: 1.08 V against 0.96 V (ss, -40 C)
figure | segments ss_cold | segments x_ss_cold_096 | difference
clk_to_read_qfall_ps | 152.2 | 185.3 | +21.748%
read_to_rwl_qfall_ps | 347.6 | 504.7 | +45.196%
read_to_rdl_qfall_ps | 278.2 | 396.1 | +42.380%
rwl_to_cross_qfall_ps | 543.8 | 864.5 | +58.974%
cross_to_q_qfall_ps | 819.4 | 1235.6 | +50.793%
clk_to_q_qfall_ps | 1863 | 2790.1 | +49.764%
clk_to_read_qrise_ps | 152.3 | 185.5 | +21.799%
read_to_rwl_qrise_ps | 348.3 | 486.3 | +39.621%
read_to_rdl_qrise_ps | 277.2 | 389.6 | +40.548%
rwl_to_cross_qrise_ps | 526.1 | 835.8 | +58.867%
cross_to_q_qrise_ps | 23.8 | 40.5 | +70.168%
clk_to_q_qrise_ps | 1050.5 | 1548.1 | +47.368%
largest difference 70.168%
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

The read got faster at both supplies: 54 ps off the unbounced worst at ss_cold and 71 ps off the bounced, both from the
decoder's segments (CLK to READ 182 to 152 ps, READ to RWL 370 to 348 ps at 1.08 V). The growth did not fall: 45.03%
against 44.64% at ss_cold, and fs_cold went from 34.86% to 35.33%. At 0.96 V the same two segments grew by 22% and 45%,
as before (21% and 42%): a stronger device at L 0.13 um is no less sensitive to the supply at -40 C than the one at
L 0.20 um, and what it takes off the read is a smaller share of the unbounced time than of the bounced. Not taken: it
moves no row, and the header at L 0.13 um would spend most of the standby margin.
