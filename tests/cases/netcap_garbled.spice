.subckt core AVSS vom vor
Cw0 vom AVSS twenty
.ends core
