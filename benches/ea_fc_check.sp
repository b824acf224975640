ea_fc check: open-loop gain, gm, supply current, unity-gain frequency and trim sensitivity

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ea_fc.spice

* corner
* vtarget is the gate voltage the core needs at this corner (0.55 to 0.7 V at
* ss -40 C 1.62 V, 1.45 V at ff 125 C 1.98 V, about 1.09 V at ff 125 C 1.62 V).
.param vsup=1.8 vcm=0.45 vtarget=1.1 idacp=0.35u idacn=0.35u
.temp 27

xamp vdd 0 inp inn out fp fn ibp ea_fc

vdd vdd 0 {vsup}
ibias ibp 0 1u

* trim DAC, 0.7 uA split evenly
ifp fp 0 dc {idacp} ac 0
ifn fn 0 dc {idacn} ac 0

* core gate load
cload out 0 10p

* The huge L closes the loop at DC only, so OUT sits at vtarget, and the huge C
* grounds INN for AC, so the AC response is the open-loop one.
vinp inp 0 dc {vcm} ac 1
bfb fb 0 v = {vcm} + v(out) - {vtarget}
lfb fb inn 1e9
cfb inn 0 1e3

* output resistance probe
iout 0 out dc 0 ac 0

.control
set num_threads=1

* operating point
op
let idd_ua = -i(vdd) * 1e6
let gm_us = (@m.xamp.xmip1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xmip2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xmip3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xmip4.msky130_fd_pr__pfet_01v8_lvt[gm]) * 1e6
let vos_mv = (v(inn) - v(inp)) * 1e3
let vout = v(out)
let vinn_0 = v(inn)
let ifp_0 = @ifp[dc]
let ifn_0 = @ifn[dc]
let ifp_1 = ifp_0 + 10e-9
let ifn_1 = ifn_0 - 10e-9
print vout v(fp) v(fn) v(xamp.tail) v(xamp.mirror) v(ibp)
set gm_s = "$&gm_us"
set idd_s = "$&idd_ua"
set vos_s = "$&vos_mv"
set vinn0_s = "$&vinn_0"
set ifp0_s = "$&ifp_0"
set ifn0_s = "$&ifn_0"
set ifp1_s = "$&ifp_1"
set ifn1_s = "$&ifn_1"

* move 10 nA from FN to FP
alter ifp dc = $ifp1_s
alter ifn dc = $ifn1_s
op
let dvin_per_na_uv = (v(inn) - $vinn0_s) * 1e6 / 10
set dvin_s = "$&dvin_per_na_uv"
alter ifp dc = $ifp0_s
alter ifn dc = $ifn0_s

* open-loop gain
ac dec 20 1m 1g
meas ac gain_db find vdb(out) at=1m
meas ac ugf_hz when vdb(out)=0 fall=1
meas ac phase_ugf find vp(out) when vdb(out)=0 fall=1
let pm_deg = 180 + phase_ugf * 180 / pi
set gain_s = "$&gain_db"
set ugf_s = "$&ugf_hz"
set pm_s = "$&pm_deg"

* output resistance
alter vinp acmag = 0
alter iout acmag = 1
ac dec 20 1m 10m
meas ac zout find vm(out) at=1m
let rout_mohm = zout / 1e6
set rout_s = "$&rout_mohm"

* folding-node poles, from the impedance seen by a current probe
alter iout acmag = 0
alter ifn acmag = 1
ac dec 20 10k 1g
meas ac zfn_ref find vm(fn) at=100k
let zfn_3db = zfn_ref / sqrt(2)
meas ac pole_fn_hz when vm(fn)=zfn_3db fall=1
set pole_fn_s = "$&pole_fn_hz"
alter ifn acmag = 0
alter ifp acmag = 1
ac dec 20 10k 1g
meas ac zfp_ref find vm(fp) at=100k
let zfp_3db = zfp_ref / sqrt(2)
meas ac pole_fp_hz when vm(fp)=zfp_3db fall=1
set pole_fp_s = "$&pole_fp_hz"

echo "gain_db = $gain_s"
echo "gm_us = $gm_s"
echo "idd_ua = $idd_s"
echo "ugf_hz = $ugf_s"
echo "pm_deg = $pm_s"
echo "dvin_per_na_uv = $dvin_s"
echo "rout_mohm = $rout_s"
echo "vos_mv = $vos_s"
echo "pole_fn_hz = $pole_fn_s"
echo "pole_fp_hz = $pole_fp_s"
quit
.endc
.end
