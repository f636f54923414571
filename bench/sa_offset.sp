* sa_offset: input-referred offset of the sense amplifier, fired as the column fires it, one
* mismatch sample, by bisection.
*
* The SA's inputs are floating bitlines when SAE rises, as in the column: each carries the
* column's own loads but the SA (its precharge-equalize and write driver, both off, the 16
* cells' access drains, the bitline wire), about 10 fF at slow, 9.4 fF at typ and 8.7 fF at
* fast (a ramp on a column without its SA, nominal models). The bench's sources set the two
* lines through bench switches (0.6 um PMOS, as a precharge device) that open 0.2 ns before
* SAE; from then the lines float, so the input pair's kickback moves them while the SA
* decides, and counts in the offset as it does in the column. The higher line sits at VDD and
* the lower one dv below it, as the column's unread and read bitlines do.
* The offset is the split the SA sees: v(INP) - v(INN) read at the start of SAE's edge, after
* the switches have opened (their release moves both lines), not the sources' dv. The bracket
* on dv is +-60 mV, checked at both ends first; then 12 halvings leave it 29 uV wide, and
* offset_mv is the middle of the splits read at its two ends (positive: INP must exceed INN
* by that much for SO to stay high).
* A decision counts only if the outputs have fully separated by the read time (one above 80%
* of VDD, the other below 20%) and the output latch has taken it (SOB low sets Q = 1, so QN
* low; SO low leaves QN high). Otherwise the deck prints an Error line, which voids the run.
* Each transient: RSTN rises at 0.3 ns, the switches open at 0.8 ns, SAE's PWL edge starts at
* 1 ns, the outputs are read at the end, 4 ns. A step close to the trip point regenerates
* from a small difference and takes longer: with the read at 2.5 ns, 10 of 50 samples at slow
* had a step still undecided (design notes).
* dv is set with alter from a vector, not with $&, which would round it to six digits.
* Print step 10 ps (the solver's largest step): at slow it gave the same offsets as 2 ps to
* 0.04 mV on the nominal and three mismatch samples, in 6 to 10 s a sample against 21 to 24 s.
.param tsw=0.8n
.param tsae=1n

* the macro's logic supply (SA, output latch, the precharge's source), its array supply (the
* precharge's n-well), and a separate one for the bench's drivers and loads
vdd vdd 0 {vdd}
vda vda 0 {vdd}
vbn vbn 0 {vdd}

* the bitlines' loads, as the column's without its SA: precharge-equalize held off, write
* driver held off, the 16 access drains of the cells (gates at VSS, one 0.2 um device m=16 a
* line: only their junctions and overlaps matter here), the bitline wire (5 fF)
vpre pres 0 {vdd}
xbpre pre_n pres vbn 0 sg13g2_buf_2
xpre inp inn pre_n vdd vda precharge
xwd inp inn 0 0 0 0 0 write_driver
xacp inp 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xacn inn 0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

* the bench's sources and switches: on until tsw, then the lines float
vp bp 0 {vdd}
vn bn 0 {vdd}
vsw swin 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
xbsw swg swin vbn 0 sg13g2_buf_2
xsp inp swg bp vbn sg13_lv_pmos w=0.6u l=0.13u
xsn inn swg bn vbn sg13_lv_pmos w=0.6u l=0.13u

* SAE and RSTN from PWL sources through kit buffers, real edges
vsae saein 0 pwl(0 0 {tsae} 0 {tsae+50p} {vdd})
xbs sae saein vbn 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbr rstn rstin vbn 0 sg13g2_buf_2

* the block and its next stage: the output latch, whose QN drives a gate and 5 fF of wire
xsa inp inn sae so sob vdd 0 sense_amp
xol so sob rstn qn vdd 0 output_latch
xld qnld qn 0 vbn 0 sg13g2_nor2_1
xcw qn 0 cparasitic c=5f

.control
save so sob qn inp inn
let vtop = @vp[dc]
let tread = 1e-9
let lo = -0.06
let hi = 0.06
let slo = 0
let shi = 0
let bad = 0
* first the two ends of the bracket, then 12 halvings
let steps = 14
let k = 0
repeat $&steps
  if k = 0
    let x = lo
  else
    if k = 1
      let x = hi
    else
      let x = (lo + hi) / 2
    end
  end
  let vpv = vtop - max(0, -x)
  let vnv = vtop - max(0, x)
  alter vp dc = vpv
  alter vn dc = vnv
  tran 10p 4n
  let n = length(time) - 1
  let vso = v(so)[n]
  let vsob = v(sob)[n]
  let vqn = v(qn)[n]
  let vdl = @vdd[dc]
  meas tran vinp find v(inp) at=$&tread
  meas tran vinn find v(inn) at=$&tread
  let s = vinp - vinn
  let high = 0
  if (vso > 0.8 * vdl) & (vsob < 0.2 * vdl) & (vqn < 0.2 * vdl)
    let high = 1
  else
    if (vsob > 0.8 * vdl) & (vso < 0.2 * vdl) & (vqn > 0.8 * vdl)
      let high = -1
    end
  end
  if high = 0
    echo "Error: no clear decision at the read time: dv $&x V, SO $&vso V, SOB $&vsob V, QN $&vqn V"
    let bad = 1
    break
  end
  if k = 0
    let slo = s
    if high = 1
      echo "Error: SO stays high at dv = -60 mV: the offset is outside the bracket"
      let bad = 1
      break
    end
  else
    if k = 1
      let shi = s
      if high = -1
        echo "Error: SO falls at dv = +60 mV: the offset is outside the bracket"
        let bad = 1
        break
      end
    else
      if high = 1
        let hi = x
        let shi = s
      else
        let lo = x
        let slo = s
      end
    end
  end
  destroy all
  let k = k + 1
end
if bad = 0
  let offset_mv = 1000 * (slo + shi) / 2
  print offset_mv
end
.endc
.end
