* timewalk: delay from a 1500 e- charge to HIT at the operating threshold, with the transient noise sources on
* The column base runs from its own supply, as in the supply bench.

.param qe=1.602e-19 electrons=1500 tcharge=1n tstart=100n

Vdda VDDA 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30
* Set the threshold step, which puts the sample without mismatch at 1000 e- at tt (threshold bench)
.param vstep=16.6m
Vth VTH VREF {vstep}

* Hold the injection off and the trim code at the middle of its range
.param code=8
Vcal VCAL 0 0
Vinj INJ_EN 0 0
Vtrim3 TRIM3 0 {vdd*floor(code/8)}
Vtrim2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 TRIM0 0 {vdd*(code-2*floor(code/2))}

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

* Add the transient noise sources fitted to the noise bench at tt
.include noise_sources.inc
.csparam noise_step={noise_step}
Vnser DET IN dc 0 trrandom(2 {noise_step} 0 {noise_vser} 0)
* Draw the parallel noise through a transconductance of 1 nS, because ngspice 45 gives a trrandom
* current source about 1 % of its amplitude
Vnpar NPAR 0 dc 0 trrandom(2 {noise_step} 0 {noise_ipar*1e9} 0)
Gnpar IN 0 NPAR 0 1n

.control
* Let the noise sources run for 1 us before the charge, so that the CSA's noise has reached its steady
* level (about 86 % of it at 100 ns), and keep the 500 ns before the charge to show that level. Run the
* charge of the row and a large one, whose delay is the reference of the walk; the window opens 50 ns
* before the charge, and the charge time is set here once so that the source and the rule agree.
* The waveforms are written on the transient's 0.1 ns grid, because the charge's edge and a noise
* step can fall on one time point, which ngspice then records twice.
set lead = 500e-9
set opening = 950e-9
set start = 1e-6
set stop = 1.35e-6
alterparam tstart = $start
echo "charge_e supply_v lead_s opening_s charge_s closing_s" > timewalk_setup.txt
foreach charge 1500 10000
  alterparam electrons = $charge
  reset
  tran 0.1n $stop 0 $&noise_step
  let supply = v(vdda)[0]
  set supply_v = "$&supply"
  linearize v(hit) v(out)
  wrdata timewalk_$charge v(hit) v(out)
  echo "$charge $supply_v $lead $opening $start $stop" >> timewalk_setup.txt
end
.endc
.end
