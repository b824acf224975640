* Known loop for the loop bench, pm52 without the branch current probe, so no branch current can be read and the run must fail
* expect_failure
.subckt fake_core
Vty ty 0 0.45
Vtx tx 0 0.45
.ends
XDUT fake_core
Vref vref 0 0.8
Gdrv g 0 n2 0 1m
Rd g 0 2meg
Cd g 0 159.155p
Rl gc 0 2meg
E1 n1 0 gc 0 1
R2 n1 n2 1k
C2 n2 0 159.155p
Vinj gc g dc 0 ac 0
Iinj 0 g dc 0 ac 0
