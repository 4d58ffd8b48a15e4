* vcm and vmid ladder with MIM decoupling
.subckt vref vdd vss vcm vmid

* ten 90 kOhm units, 2 uA at 1.8 V
xru1 vdd n1 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru3 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru4 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru5 n4 vmid vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru6 vmid vcm vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru7 vcm n7 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru8 n7 n8 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru9 n8 n9 vss sky130_fd_pr__res_high_po w=1 l=276 $ unit
xru10 n9 vss vss sky130_fd_pr__res_high_po w=1 l=276 $ unit

* decoupling
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
.ends vref
