* Loop filter

.subckt lpf vctrl preset presetb vmid vdd vss

* series resistor, 7.3 kohm, Icp R near 0.59 V for a crossover near 2 MHz
xr1 vctrl nz vss sky130_fd_pr__res_high_po w=0.69 l=14.4

* C1, 36 units of 30 x 30 um for 64.8 pF, zero near 0.34 MHz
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
xc1_26 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_33 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_34 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_35 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_36 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, 3.0 pF
* b = 1 + C1/C2 near 22 leaves the margin near 60 degrees over a two-fold
* spread of loop gain. A smaller C2 gains little margin and lets the first
* comparisons after an outage move the ring further.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=50

* C1 preset switch
* The preset reaches C1 directly, because through R the preset would take
* (Rp + R) C1 and miss the start-up's settling time at ss and -40 C. The
* devices copy the pump's preset gate, so their leakage matches it.
xtn nz preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp nz presetb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_nz nz vss 20f

.ends lpf
