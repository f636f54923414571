* seq_tran: transistor-level run of netlist/seq.sp, typical, 1.2 V, 25 C, CLK 100 MHz
* Reset, wake count, entry E0 E1 E2, Park, PD withdrawn in Park and at E0, a second entry,
* and the keeper's wake-reset from Park. Inputs from PWL sources through kit buffers, each
* output loaded with a kit inverter (standing in for a keeper gate); drivers and loads on
* their own supply VDRV, so i(vddl) is the sequencer alone.
* Run from the project's root: SPICE_USERINIT_DIR=tests/seq ngspice -b tests/seq/seq_tran.sp
* Prints errors (outputs off the mode table at 26 samples, 4 ns after each CLK edge and one
* during the reset), clock-to-output delays and the charge a Ready cycle draws from VDDL;
* exits 1 when errors is not 0.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/seq.sp
.param vdd=1.2
.csparam vdd={vdd}
.temp 25

vddl vddl 0 {vdd}
vdrv vdrv 0 {vdd}

* CLK: rising edges at 5 ns + k 10 ns, 100 ps ramps
vclk clk_s 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0) r=4.95n
* RSTN: low over the first edge, released 3 ns before the second; low again from 220.5 ns
* (the keeper's wake-reset in Park) to 232 ns
vrst rstn_s 0 PWL(0 0 12n 0 12.1n {vdd} 220.5n {vdd} 220.6n 0 232n 0 232.1n {vdd})
* PD: entry from 58 ns (E0 at 65), withdrawn in Park at 98; entry at 138, withdrawn after
* E0 at 148; entry at 188 (E0 195, E1 205, E2 215), released at 221 during the reset
vpd pd_s 0 PWL(0 0 58n 0 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd} 148n {vdd}
+ 148.1n 0 188n 0 188.1n {vdd} 221n {vdd} 221.1n 0)

xbclk clk clk_s vdrv 0 sg13g2_buf_1
xbrst rstn rstn_s vdrv 0 sg13g2_buf_1
xbpd pd pd_s vdrv 0 sg13g2_buf_1

xseq clk pd rstn rdy iso park vddl 0 seq

xlrdy rdy_b rdy vdrv 0 sg13g2_inv_1
xliso iso_b iso vdrv 0 sg13g2_inv_1
xlpark park_b park vdrv 0 sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save v(clk) v(rstn) v(pd) v(rdy) v(iso) v(park) i(vddl)
tran 50p 262n
meas tran t_cq_iso_ns trig v(clk) val=0.6 rise=2 targ v(iso) val=0.6 fall=1
meas tran t_cq_rdy_ns trig v(clk) val=0.6 rise=3 targ v(rdy) val=0.6 rise=1
meas tran t_cq_park_ns trig v(clk) val=0.6 rise=9 targ v(park) val=0.6 rise=1
meas tran t_rst_park_ns trig v(rstn) val=0.6 fall=1 targ v(park) val=0.6 fall=2
meas tran i_ready_avg avg i(vddl) from=40n to=60n
let t_cq_iso_ns = t_cq_iso_ns * 1e9
let t_cq_rdy_ns = t_cq_rdy_ns * 1e9
let t_cq_park_ns = t_cq_park_ns * 1e9
let t_rst_park_ns = t_rst_park_ns * 1e9
* charge per Ready cycle (clock running, state held), from VDDL
let q_ready_fc = -i_ready_avg * 10n * 1e15
echo "t_cq_iso_ns = $&t_cq_iso_ns"
echo "t_cq_rdy_ns = $&t_cq_rdy_ns"
echo "t_cq_park_ns = $&t_cq_park_ns"
echo "t_rst_park_ns = $&t_rst_park_ns"
echo "q_ready_fc = $&q_ready_fc"
linearize v(rdy) v(iso) v(park)
* sample times (ns; the grid is 50 ps) and the mode table's ISO, RDY, PARK at each
compose ts values 9 19 29 39 49 59 69 79 89 99 109 119 129 139 149 159 169 179 189 199
+ 209 219 222 229 239 249 259
* (N = 2: ISO falls at the first wake edge, RDY rises at the second)
compose ei values 1 0 0 0 0 0 0 1 1 1 1 0 0 0 0 1 0 0 0 0 1 1 1 1 0 0 0
compose er values 0 0 1 1 1 1 0 0 0 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0 0 1 1
compose ep values 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0
let errors = 0
let k = 0
while k < length(ts)
  let i = floor(ts[k] * 20 + 0.5)
  let vi = v(iso)[i]
  let vr = v(rdy)[i]
  let vp = v(park)[i]
  let bad = (abs(vi - ei[k] * vdd) gt 0.1 * vdd) + (abs(vr - er[k] * vdd) gt 0.1 * vdd)
  let bad = bad + (abs(vp - ep[k] * vdd) gt 0.1 * vdd)
  if bad gt 0
    let tk = ts[k]
    let xi = ei[k]
    let xr = er[k]
    let xp = ep[k]
    echo "error at $&tk ns: ISO RDY PARK = $&vi $&vr $&vp V, expected $&xi $&xr $&xp"
  end
  let errors = errors + (bad gt 0)
  let k = k + 1
end
echo "samples = $&k"
echo "errors = $&errors"
if errors gt 0
  quit 1
end
.endc
.end
