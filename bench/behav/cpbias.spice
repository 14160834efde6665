* Behavioural pump bias, development only

.subckt cpbias en iref biasp biasn vdd vss
rload iref vss 10k
rbiasp biasp vdd 10k
rbiasn biasn vss 10k
.ends cpbias
