* ------------------------------------------------------------------
* sizing_front_end_deck.spice: a front-end deck around the flat OTA
* ------------------------------------------------------------------
* The deck holds the kit, an include and the bias of its own at the
* top level, instances the OTA as a follower and runs it from a
* .control block. The OTA is the cell of sizing_ota_flat.spice.
.lib sky130.lib.spice tt
.include stimulus.spice
.param vdd=1.8
Vdd   vdd   0     {vdd}
Vcm   inp   0     {vdd/2}
Xota  inp   out   out   vdd   0   ota
Cl    out   0     5p
.subckt ota inp inn out vdd vss
* M1, M2: 8 fingers of 5/10 each
X0 fold_p1 inp tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X1 fold_p1 inp tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X2 tail_n inp fold_p1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X3 tail_n inp fold_p1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X4 fold_p1 inp tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X5 fold_p1 inp tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X6 tail_n inp fold_p1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X7 tail_n inp fold_p1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X8 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X9 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X49 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X50 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X51 tail_n inn fold_p2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X52 tail_n inn fold_p2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X53 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
X54 fold_p2 inn tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=10
* M1a, M2a: 8 fingers of 10/5 each
X10 fold_n1 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X11 fold_n1 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X12 tail_p inp fold_n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X13 tail_p inp fold_n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X14 fold_n1 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X15 fold_n1 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X16 tail_p inp fold_n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X17 tail_p inp fold_n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X18 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X19 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X55 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X56 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X57 tail_p inn fold_n2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X58 tail_p inn fold_n2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X59 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
X60 fold_n2 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=5
* M3: 2 units of two 8/4 fingers, M4 and M5: 3 units each
X20 tail_n n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X21 tail_n n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X22 vss n6 tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X23 vss n6 tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X24 fold_n1 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X25 fold_n1 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X26 vss n6 fold_n1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X27 vss n6 fold_n1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X28 fold_n1 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X29 fold_n1 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X30 fold_n2 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X61 fold_n2 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X62 fold_n2 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X63 vss n6 fold_n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X64 vss n6 fold_n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
X65 fold_n2 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4
* M3a: 2 units of two 3/2 fingers, M10 and M11: 3 units each
X31 tail_p n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X32 tail_p n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X33 vdd n10 tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X34 vdd n10 tail_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X35 fold_p1 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X36 fold_p1 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X37 vdd n10 fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X38 vdd n10 fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X39 fold_p1 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X40 fold_p1 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X66 fold_p2 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X67 fold_p2 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X68 vdd n10 fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X69 vdd n10 fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X70 fold_p2 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
X71 fold_p2 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3 l=2
* M6, M7: 4 fingers of 1.95/1 each, M8, M9: 4 fingers of 4/1 each
X41 n6 bias_n fold_n1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X42 fold_n1 bias_n n6 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X43 n6 bias_n fold_n1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X44 fold_n1 bias_n n6 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X72 out bias_n fold_n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X73 out bias_n fold_n2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X74 fold_n2 bias_n out vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X75 fold_n2 bias_n out vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1.95 l=1
X45 n10 bias_p fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X46 fold_p1 bias_p n10 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X47 n10 bias_p fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X48 fold_p1 bias_p n10 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X76 out bias_p fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X77 out bias_p fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X78 fold_p2 bias_p out vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
X79 fold_p2 bias_p out vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=4 l=1
.ends ota

.control
op
print v(out) i(vdd)
.endc
.end
