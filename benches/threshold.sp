* threshold: the trim code from the static trip points, then the threshold in electrons by bisection
* One mismatch sample a run. The column base runs from its own supply, as in the supply bench.

.param qe=1.602e-19 electrons=0 tcharge=1n tstart=20n

Vdda VDDA 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30
* Set the threshold step, which puts the sample without mismatch at 1000 e- at tt. In the trip
* sweep (servo = 1) VTH follows HIT instead, so the operating point holds HIT at half the supply:
* VTH then sits at the discriminator's static trip point with OUT at its baseline.
.param vstep=16.6m servo=0
Bth VTH VREF v = {servo} > 0.5 ? v(hit) - {vdd} / 2 : {vstep}

* Hold the injection off; the trim bits follow the code on CODE, so one DC sweep covers all 16.
* A fixed_code of 0 to 15 (signoff sim ... --at fixed_code=N) searches at that code instead of the
* chosen one, for the threshold-against-code figure of the user guide.
.param code=8 fixed_code=-1
.csparam fixed_code={fixed_code}
Vcal VCAL 0 0
Vinj INJ_EN 0 0
Vcode CODE 0 {code}
Btrim3 TRIM3 0 v = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim2 TRIM2 0 v = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 TRIM1 0 v = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 TRIM0 0 v = vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* Feed the reference currents from the periphery
.param iref_fold=650n iref_cas=200n iref_out=200n iref_krum=10n iref_sink=15n iref_disc=170n iref_trim=13n
Ifold VCOL IREF_FOLD {iref_fold}
Icas VCOL IREF_CAS {iref_cas}
Iout IREF_OUT 0 {iref_out}
Ikrum VCOL IREF_KRUM {iref_krum}
Isink IREF_SINK 0 {iref_sink}
Idisc VCOL IREF_DISC {iref_disc}
Itrim VCOL IREF_TRIM {iref_trim}

Xbias VCOL 0 IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK IREF_DISC IREF_TRIM VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM column_bias
Xdut VDDA 0 IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN TRIM3 TRIM2 TRIM1 TRIM0 HIT channel

* Draw the collected charge out of the detector
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet DET 0 {cdet}
Isig DET 0 dc 0 pulse(0 {electrons*qe/tcharge} {tstart} 0.1n 0.1n {tcharge-0.1n})

* Hold the transient noise sources at zero, because the threshold is a mean response
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
* Set the search: the middle code, the charge range, the number of transients, the window
set middle = 8
set top = 3000
set steps = 10
set opening = 10e-9
set start = 20e-9
set stop = 420e-9
set guard = 100e-9
set tmax = 2n
alterparam tstart = $start

* Find the baseline, the threshold step and the firing level, half the supply
op
let offset = (v(out) - v(vref)) * 1000
echo "baseline_offset_mv = $&offset"
let level = v(vdda) / 2
let step = (v(vth) - v(vref)) * 1000
echo "threshold_step_mv = $&step"
set half_v = "$&level"
set step_v = "$&step"

* Keep the search's own vectors in the constants plot, which every analysis's plot can read
setplot const
let half = $half_v
let step_mv = $step_v
let trips = vector(16) * 0
let trial = 0
let chosen = -1
let best = half - 0.1
let rise = 0
let last_rise = 0
let middle = $middle
let lo = 0
let hi = 0
let charge = 0
let status = 0
let run = 0
let threshold = 0

* Sweep the code with VTH on its servo; the trip point of each code is VTH - VREF there
alterparam servo = 1
reset
dc Vcode 0 15 1
let trips = v(vth) - v(vref)
let trial = 0
while trial lt 16
  let trip_mv = trips[trial] * 1000
  echo "trip_code_$&trial = $&trip_mv"
  let trial = trial + 1
end
alterparam servo = 0

* Choose the code whose trip point is nearest VREF, the lower code on a tie (within 1 uV): there
* the discriminator trips when OUT is one threshold step above its baseline. A code whose HIT
* ends within 100 mV of a rail, so whose trip point lies that far from VREF, did not balance.
let trial = 0
while trial lt 16
  if abs(trips[trial]) lt (best - 1e-6)
    let best = abs(trips[trial])
    let chosen = trial
  end
  let trial = trial + 1
end
if chosen lt 0
  echo "threshold: no code trips inside the sweep"
  quit 1
end
if fixed_code ge 0
  echo "threshold: searching at the fixed code, not the chosen one"
  let chosen = fixed_code
end
echo "code = $&chosen"
let static_mv = step_mv - trips[chosen] * 1000
echo "static_threshold_mv = $&static_mv"

* Search the threshold at the chosen code, then at the middle code for the untrimmed figure.
* The first transient runs the top of the range, then each halves the bracket. A run fires when
* HIT is above half the supply at any time in the window; HIT already high before the charge
* means the sample fires at zero charge. A bracket that never left zero is run once more without
* charge, to tell a small threshold from a HIT that rises on its own, and a HIT that rose within
* the guard time of the window's close leaves no threshold, because the window would set it.
echo "search code charge_e fired before_charge" > threshold_runs.txt
foreach search 0 1
  if $search eq 0
    let trial = chosen
  else
    let trial = middle
  end
  if ($search eq 1) and (chosen eq middle)
    echo "threshold: the searched code is the middle code, so the untrimmed search would repeat the trimmed one"
    if status eq 0
      echo "threshold_untrimmed_e = $&threshold"
    end
    continue
  end
  alterparam code = $&trial
  let lo = 0
  let hi = $top
  let charge = hi
  let status = 0
  let run = 0
  while run lt $steps
    alterparam electrons = $&charge
    reset
    tran $tmax $stop 0 $tmax
    meas tran before max v(hit) from=$opening to=$start
    meas tran peak max v(hit) from=$opening to=$stop
    let fired = peak gt half
    let rise = vecmin((v(hit) gt half) * time + (v(hit) le half) * 1)
    echo "$search $&trial $&charge $&fired $&before" >> threshold_runs.txt
    if before gt half
      let status = 2
      break
    end
    if run eq 0
      if fired eq 0
        let status = 1
        break
      end
    else
      if fired eq 1
        let hi = charge
      else
        let lo = charge
      end
    end
    if fired eq 1
      let last_rise = rise
    end
    let charge = (lo + hi) / 2
    let run = run + 1
  end

  * Run without charge where every run fired
  if (status eq 0) and (lo eq 0)
    alterparam electrons = 0
    reset
    tran $tmax $stop 0 $tmax
    meas tran peak max v(hit) from=$opening to=$stop
    let fired = peak gt half
    echo "$search $&trial 0 $&fired $&peak" >> threshold_runs.txt
    if fired eq 1
      let status = 2
    end
  end

  * Refuse a threshold that the window's close would set
  if (status eq 0) and (last_rise gt ($stop - $guard))
    let status = 3
  end
  if status eq 0
    let threshold = (lo + hi) / 2
    let delay = (last_rise - $start) * 1e9
    if $search eq 0
      echo "threshold_e = $&threshold"
      echo "threshold_delay_ns = $&delay"
    else
      echo "threshold_untrimmed_e = $&threshold"
    end
  else
    if status eq 1
      echo "threshold: search $search never fires up to $top e-"
    end
    if status eq 2
      echo "threshold: search $search fires at zero charge"
    end
    if status eq 3
      echo "threshold: search $search saw HIT rise within the guard time of the window's close"
    end
  end
end
.endc
.end
