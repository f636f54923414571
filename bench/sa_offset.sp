* sa_offset: input-referred offset of the sense amplifier, one mismatch sample, by bisection
*
* The differential input dv = INP - INN is set on the two bitline sources around a common mode
* 30 mV below VDD (bitlines are precharged to VDD and split downward), and a decision is taken
* in a fresh transient for each dv. The bracket is +-60 mV, checked at both ends first; then 12
* halvings leave it 29 uV wide, and its middle is printed: offset_mv is the dv at which the
* decision flips (positive: INP must exceed INN by that much for SO to stay high).
* A decision counts only if the outputs have fully separated by the read time (one above 80% of
* VDD, the other below 20%) and the output latch has taken it (SOB low sets Q = 1, so QN low;
* SO low leaves QN high). Otherwise the deck prints an Error line, which voids the run.
* Each transient: RSTN rises at 0.3 ns, SAE's PWL edge starts at 1 ns, the outputs are read at
* the end, 4 ns. A 100 mV split resolves within 0.53 ns at slow (outputs 90% apart), but a
* step close to the trip point regenerates from a small difference and takes longer: with the
* read at 2.5 ns, 10 of 50 samples at slow had a step still undecided.
* dv is set with alter from a vector, not with $&, which would round it to six digits.
* Run time: 13 to 16 s a sample (14 transients, ngspice 45, one thread), signoff sim at typ,
* slow and fast on an idle machine; 50 samples at one corner took 3 to 5 minutes under load.
.param vcm={vdd-0.03}
.param tsae=1n

* the macro's logic supply, and a separate one for the bench's drivers and loads
vdd vdd 0 {vdd}
vbn vbn 0 {vdd}

* bitlines: each source through 3 kOhm (a precharge-like impedance) onto 25 fF of bitline
vp bp 0 {vcm}
vn bn 0 {vcm}
rp bp inp 3k
rn bn inn 3k
xcp inp 0 cparasitic c=25f
xcn inn 0 cparasitic c=25f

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
save so sob qn
let vcmv = @vp[dc]
let lo = -0.06
let hi = 0.06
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
  let vpv = vcmv + x / 2
  let vnv = vcmv - x / 2
  alter vp dc = vpv
  alter vn dc = vnv
  tran 2p 4n
  let n = length(time) - 1
  let vso = v(so)[n]
  let vsob = v(sob)[n]
  let vqn = v(qn)[n]
  let vdl = @vdd[dc]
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
    if high = 1
      echo "Error: SO stays high at dv = -60 mV: the offset is outside the bracket"
      let bad = 1
      break
    end
  else
    if k = 1
      if high = -1
        echo "Error: SO falls at dv = +60 mV: the offset is outside the bracket"
        let bad = 1
        break
      end
    else
      if high = 1
        let hi = x
      else
        let lo = x
      end
    end
  end
  destroy all
  let k = k + 1
end
if bad = 0
  let offset_mv = 1000 * (lo + hi) / 2
  print offset_mv
end
.endc
.end
