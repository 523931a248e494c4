* noise_check: output rms of a static transient with the transient noise sources, against .noise
* The column base runs from its own supply, as in the supply bench.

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

* Load the detector; the charge source carries no charge and only serves as the input of .noise
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet DET 0 {cdet}
Isig DET 0 dc 0 ac 1

* Add the transient noise sources fitted to the noise bench at tt
.include noise_sources.inc
.csparam noise_step={noise_step}
Vnser DET IN dc 0 trrandom(2 {noise_step} 0 {noise_vser} 0)
* Draw the parallel noise through a transconductance of 1 nS, because ngspice 45 gives a trrandom
* current source about 1 % of its amplitude
Vnpar NPAR 0 dc 0 trrandom(2 {noise_step} 0 {noise_ipar*1e9} 0)
Gnpar IN 0 NPAR 0 1n

.control
* Write the output noise spectrum, against which the transient is held
noise v(out) Isig dec 40 1k 100G 1
setplot noise1
wrdata noise_check_spectrum.txt onoise_spectrum

* Let the sources settle the CSA for 1 us, then keep a window of 10 us
set settle = 1e-6
set stop = 11e-6
tran 0.5n $stop 0 $&noise_step
linearize v(out)
wrdata noise_check_out.txt v(out)
echo "step_s settle_s stop_s" > noise_check_setup.txt
echo "$&noise_step $settle $stop" >> noise_check_setup.txt
.endc
.end
