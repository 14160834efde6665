* Behavioural bias, development only

.subckt cgmbias en iref ifloor vmid vdd vss
vmid vmid vss 0.9
.ends cgmbias
