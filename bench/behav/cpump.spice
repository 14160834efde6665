* Behavioural pump, development only

.subckt cpump up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss
bpump vss vctrl i = 60u*(v(pump_en) > 0.9)*((v(up) > 0.9) - (v(dn) > 0.9))
.ends cpump
