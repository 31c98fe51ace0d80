* Standard 10 pF rail

.subckt hulra_rail in vss
c1 in vss 2p
r1 in n2 5
c2 n2 vss 2p
r2 n2 n3 5
c3 n3 vss 2p
r3 n3 n4 5
c4 n4 vss 2p
r4 n4 n5 5
c5 n5 vss 2p
.ends hulra_rail
