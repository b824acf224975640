* Known held state for the held bench: VREF 0.76 V held and 0.8 V in run, 11.52 uA held
* against 12.5 uA in run, the GH copy 3 mV below GH with OUT free and 20 mV above it in HOLD
* expect vref_held_v 0.76 0.1
* expect vref_held_pct 5 1
* expect held_ua 11.52 1
* expect run_ua 12.5 1
* expect held_current_pct 7.84 1
* expect vref_run_v 0.8 0.1
* expect ghc_offset_mv -3 1
* expect ghc_pull_mv 20 1
.param vdd=1.8
* from_bench Vpar VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0 VDD
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the branch
BIPRB iprobe 0 I = v(cal) > 0.9 ? 5.76u : 6.25u
Vgh gh 0 0.9
Bref vref 0 V = v(cal) > 0.9 ? 0.76 : 0.8
.subckt fake_ref vdd cal hold
Bghc ghc 0 V = v(hold) > 0.9 ? 0.92 : 0.897
.ends
XDUT vdd cal hold fake_ref
