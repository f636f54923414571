* sa_charge: charge a decision of the sense amplifier, from its own supply, as the column fires
* it. Not a row of the specification and not in CI: no configuration lists it. To run it, write
* a scratch configuration under build/ (e.g. build/sa_charge.toml) holding
*     include = "signoff/jarrow.toml"
*     [[bench]]
*     name = "sa_charge"
*     deck = "bench/sa_charge.sp"
* then `signoff sim build/sa_charge.toml sa_charge --corner typ` (the drawn amplifier's
* extraction; --schematic for the schematic). Under a minute of one core.
*
* The inputs are set as in bench/sa_offset.sp (the column's bitline loads, bench switches that
* open 0.2 ns before SAE), INP 100 mV below INN (SO falls). SAE rises at 1 ns and
* falls at 3 ns; by 5 ns the resets have brought SO, SOB, p and q back to the supply. The SA
* alone is on the source vsa; the output latch and the bench's drivers are on others.
* q_dec_fc is the charge drawn from vsa from 0.9 ns to 5 ns less the leakage over that window
* (the current at rest read from 5.5 to 6 ns, after the resets), in fC; q_sae_fc the charge
* from the source of the buffer that drives SAE over its rise, less the same for the buffer
* alone (xbs0, unloaded), so the SAE pin's load. t_dec_ps: SAE at half supply to SO at half
* supply (INP is the lower input, so SO falls). t_rst_pq_ps and t_rst_so_ps: SAE's fall at half
* supply to the later of p and q, and to SO, back at 95% of the supply.
.param tsw=0.8n
.param tsae=1n
.param dvin=0.1

vdd vdd 0 {vdd}
vsa vsa 0 {vdd}
vda vda 0 {vdd}
vbn vbn 0 {vdd}
vbs vbs 0 {vdd}

* the bitlines' loads, as in sa_offset
vpre pres 0 {vdd}
xbpre pre_n pres vbn 0 sg13g2_buf_2
xpre inp inn pre_n vdd vda precharge
xwd inp inn 0 0 0 0 0 write_driver
xacp inp 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xacn inn 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

* the bench's sources and switches
vp bp 0 {vdd - dvin}
vn bn 0 {vdd}
vsw swin 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
xbsw swg swin vbn 0 sg13g2_buf_2
xsp inp swg bp vbn sg13_lv_pmos w=0.6u l=0.13u
xsn inn swg bn vbn sg13_lv_pmos w=0.6u l=0.13u

* SAE: a 2 ns pulse through a kit buffer on its own source; RSTN as in sa_offset
vsae saein 0 pwl(0 0 {tsae} 0 {tsae+50p} {vdd} 3n {vdd} {3n+50p} 0)
xbs sae saein vbs 0 sg13g2_buf_2
vbs0 vbs0 0 {vdd}
xbs0 sae0 saein vbs0 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbr rstn rstin vbn 0 sg13g2_buf_2

xsa inp inn sae so sob vsa 0 sense_amp
xol so sob rstn qn vdd 0 output_latch
xld qnld qn 0 vbn 0 sg13g2_nor2_1
xcw qn 0 cparasitic c=5f

.control
save so sob qn inp inn sae xsa.p xsa.q i(vsa) i(vbs) i(vbs0)
tran 10p 6n
meas tran qall integ i(vsa) from=0.9n to=5n
meas tran qleak integ i(vsa) from=5.5n to=6n
meas tran qbs integ i(vbs) from=0.9n to=2n
meas tran qbs0 integ i(vbs0) from=0.9n to=2n
let q_dec_fc = -1e15 * (qall - qleak * 4.1 / 0.5)
let q_sae_fc = -1e15 * (qbs - qbs0)
print q_dec_fc q_sae_fc
let vh = 0.5 * @vdd[dc]
meas tran tsae when v(sae)=$&vh rise=1
meas tran tso when v(so)=$&vh fall=1
let t_dec_ps = 1e12 * (tso - tsae)
print t_dec_ps
let v95 = 0.95 * @vdd[dc]
meas tran tsaef when v(sae)=$&vh fall=1
meas tran tpr when v(xsa.p)=$&v95 rise=1 from=3n
meas tran tqr when v(xsa.q)=$&v95 rise=1 from=3n
meas tran tsor when v(so)=$&v95 rise=1 from=3n
let t_rst_pq_ps = 1e12 * (max(tpr, tqr) - tsaef)
let t_rst_so_ps = 1e12 * (tsor - tsaef)
print t_rst_pq_ps t_rst_so_ps
meas tran sob_at2n find v(sob) at=2n
meas tran so_at2n find v(so) at=2n
.endc
.end
