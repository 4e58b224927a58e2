* Kensel RBL precharge and half keeper

.subckt kensel_precharge PREB RBL SO VDD VSS
XMPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores 25 fF well inside the low phase
XMKEEP RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, far above the leakage of 15 cells
.ends kensel_precharge
