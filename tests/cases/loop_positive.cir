* Known loop for the loop bench: gm 1 mS into 1 MOhm (poles at 1 kHz and 1 MHz), the same loop with positive feedback, which must not pass
* expect pm_deg 0 0
* expect loop_sign -1 0
.subckt fake_core
Vty ty 0 0.45
Vtx tx 0 0.45
.ends
* the branch probe's unit, half of 3.79 uA at VREF/13
* from_bench BIPROBE VIPROBE
RIPROBE iprobe 0 32.474k
XDUT fake_core
Vref vref 0 0.8
Gdrv 0 g n2 0 1m
Rd g 0 2meg
Cd g 0 159.155p
Rl gc 0 2meg
E1 n1 0 gc 0 1
R2 n1 n2 1k
C2 n2 0 159.155p
Vinj gc g dc 0 ac 0
Iinj 0 g dc 0 ac 0
