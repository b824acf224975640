* Known balance for the core_balance bench: TY - TX = 0.05 (1 - G)(1.9 - G) meets zero at
* G = 1.0 V (the balance) and again at 1.9 V (near zero current), VREF = 0.3 + 0.5 G
* expect g_balance_v 1.0 0.5
* expect vref_v 0.8 0.5
* expect tap_v 0.45 0.5
.param vdd=1.8
* from_bench VDD VG RG
.subckt bgr_core vdd vss g pc tx ty vref
Btx tx vss V = 0.45 + 0.1 * (v(g) - 1.0)
Bty ty vss V = v(tx) + 0.05 * (1.0 - v(g)) * (1.9 - v(g))
Bref vref vss V = 0.3 + 0.5 * v(g)
Rpc pc vss 1meg
.ends
XDUT vdd 0 g pc tx ty vref bgr_core
