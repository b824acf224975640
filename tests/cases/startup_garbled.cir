* The startup bench on a part whose DONE never rises, which must fail
* expect_failure
.param vdd=1.8 tramp=50u trelease=51u vos=0
* from_bench Vpar Vramp Voffset VSUP RSUP Bdev
.subckt fake_ref
Vty ty 0 0.45
Vtx tx 0 0.45
.ends
.subckt fake_top vdd vref done trim5 trim4 trim3 trim2 trim1 trim0
Xref fake_ref
Vcal cal 0 pwl(0 1.8 90.9u 1.8 91u 0)
Vdone done 0 0
Vref vref 0 0.8
Vt5 trim5 0 0
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Rload vdd 0 36k
.ends
XDUT vdd vref done trim5 trim4 trim3 trim2 trim1 trim0 fake_top
