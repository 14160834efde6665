* Loop filter

.subckt lpf vctrl vdd vss

* series resistor, 7.0 kohm sets the crossover with Icp and Kvco/N
xr1 vctrl nz vss sky130_fd_pr__res_high_po w=0.69 l=13.8

* C1, 25 units of 30 x 30 um make 45 pF for the zero near 0.5 MHz
xc1_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, 4.9 pF in two units, puts the pole near 5 MHz
* Sized for holdover, not for margin. The missing-edge pulse lands on C2, and
* 3.0 pF let the ring step 2.0% at ff_cold with the drawn pump.
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40.8
xc2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40.8

* wire loads
cw_nz nz vss 20f

.ends lpf
