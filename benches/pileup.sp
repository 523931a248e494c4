* pileup: an 800 e- charge 25 ns after a 40000 e- charge, with the threshold set for 600 e- and the noise sources on
* The column base runs from its own supply, as in the supply bench.

.param qe=1.602e-19 first=40000 second=800 tcharge=1n tfirst=1u tsecond=1.025u
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}

Vdda VDDA 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30
* Set the threshold step for 600 e-, under the 800 e- of the second charge (threshold bench at tt with
* vstep 8.8 mV: 600.6 e- for the sample without mismatch)
.param vstep=8.8m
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

* Draw the two charges out of the detector
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet DET 0 {cdet}
Ifirst DET 0 dc 0 pulse(0 {first*qe/tcharge} {tfirst} 0.1n 0.1n {tcharge-0.1n})
Isecond DET 0 dc 0 pulse(0 {second*qe/tcharge} {tsecond} 0.1n 0.1n {tcharge-0.1n})

* Add the transient noise sources fitted to the noise bench at tt
.include noise_sources.inc
.csparam noise_step={noise_step}
Vnser DET IN dc 0 trrandom(2 {noise_step} 0 {noise_vser} 0)
* Draw the parallel noise through a transconductance of 1 nS, because ngspice 45 gives a trrandom
* current source about 1 % of its amplitude
Vnpar NPAR 0 dc 0 trrandom(2 {noise_step} 0 {noise_ipar*1e9} 0)
Gnpar IN 0 NPAR 0 1n

.control
* Let the noise sources run for 1 us before the first charge, so that the CSA's noise has reached its
* steady level, and keep the 500 ns before it to show that level. The pair's run lasts 50 ns longer than
* the isolated one after the second charge, so that any delay the isolated run can see sets a window
* that the pair's run covers. Write every waveform on its
* transient's grid, because a charge's edge and a noise step can fall on one time point, which ngspice
* then records twice.
set lead = 500e-9
set opening = 950e-9
set isolated_stop = 1.5e-6
set pair_stop = 1.6e-6
set recovery_stop = 13e-6

* Show that an isolated 800 e- hit fires at this threshold setting, and how long it takes
alterparam first = 800
alterparam second = 0
reset
tran 0.1n $isolated_stop 0 $&noise_step
let supply = v(vdda)[0]
set supply_v = "$&supply"
linearize v(hit) v(out)
wrdata pileup_isolated v(hit) v(out)

* Run the pile-up case itself
alterparam first = 40000
alterparam second = 800
reset
tran 0.1n $pair_stop 0 $&noise_step
linearize v(hit) v(out)
wrdata pileup_pair v(hit) v(out)

* Run the large charge alone and without noise, for its time over threshold and the CSA's recovery;
* the long step takes the sources' time points out of the run
alterparam second = 0
alterparam noise_vser = 0
alterparam noise_ipar = 0
alterparam noise_step = 1
reset
tran 1n $recovery_stop
linearize v(hit) v(out)
wrdata pileup_recovery v(hit) v(out)

echo "supply_v lead_s opening_s first_s second_s isolated_stop_s pair_stop_s recovery_stop_s" > pileup_setup.txt
echo "$supply_v $lead $opening $&tfirst $&tsecond $isolated_stop $pair_stop $recovery_stop" >> pileup_setup.txt
.endc
.end
