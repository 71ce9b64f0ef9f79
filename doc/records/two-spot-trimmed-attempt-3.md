# Two-spot after trim, attempt 3: loads W 7.2 L 0.6 nf 2

Record of one of the three attempts on the row two_spot_trimmed that the
failure note "Two-spot frames after trim" (section Attempts) sums up. The
seven PMOS loads of wta_row (pfet_01v8_lvt, drawn as W 6 L 0.5 nf 2) were
made 1.44 times larger in area at constant W/L, in a copy of commit 9c01989.
The attempt was withdrawn; the product keeps the drawn loads. This record
is written from the runs' figures as the failure note gives them; their run
folders were not kept.

## Change

```diff
--- a/cells/wta_row.sch
+++ b/cells/wta_row.sch
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=Ml0 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=Ml0 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -250 0 0 {name=Ml1 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -250 0 0 {name=Ml1 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=Ml2 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=Ml2 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -250 0 0 {name=Ml3 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -250 0 0 {name=Ml3 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=Ml4 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=Ml4 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -250 0 0 {name=Ml5 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -250 0 0 {name=Ml5 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
-C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -250 0 0 {name=Ml6 W=6 L=0.5 nf=2 model=pfet_01v8_lvt spiceprefix=X}
+C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -250 0 0 {name=Ml6 W=7.2 L=0.6 nf=2 model=pfet_01v8_lvt spiceprefix=X}
```

## Runs

    signoff sim signoff/dapsel.toml decide --corner ff_hot --samples 0 --schematic
    signoff sim signoff/dapsel.toml trim --corner tt --samples 5 --schematic -j 2

## Figures (schematic netlists)

| Figure | Drawn loads | This attempt |
|---|---|---|
| Decision time, 5 mV lead, ff_hot | 13.31 ns | 15.24 ns (+1.93 ns) |
| two_spot_trimmed, worst of 5 samples at tt | 0.929 (sample 3, row 2 above row 1) | 0.929 (sample 3, row 2 above row 1) |
| Detectability, 5 samples at tt | 1.45 to 1.71 mV | 1.23 to 2.04 mV |

The failing frame did not move, and the extracted decision time at ff_hot
(19.19 ns with the drawn loads, .ci/run of commit 2449d0a) plus this
attempt's increase would exceed the specification's 20 ns.
