* injection_check: the CSA peak from a VCAL step through the injection circuit against an ideal current pulse
* of the same charge
* The column base runs from its own supply, as in the supply bench.

.param qe=1.602e-19 electrons=3000 tcharge=1n tstart=3u inject=1
* Nominal injection capacitance: the kit's 1.5 fF/um2 and 40 aF/um of edge on a 2 um by 2 um cap_cmim
.param cinj=6.32f

Vdda VDDA 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30
* Set the threshold step, which puts the sample without mismatch at 1000 e- at tt (threshold bench)
.param vstep=16.6m
Vth VTH VREF {vstep}

* Hold the trim code at the middle of its range
.param code=8
* Close the injection switch. VCAL rises over 1 us, slowly enough that the holes it injects leave
* through the feedback, and then falls in 1 ns by the step that puts the charge on the nominal capacitance.
Vcal VCAL 0 pwl(0 0 0.5u 0 1.5u {inject*electrons*qe/cinj} {tstart} {inject*electrons*qe/cinj} {tstart+1n} 0)
Vinj INJ_EN 0 {vdd}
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
Isig DET 0 dc 0 pulse(0 {(1-inject)*electrons*qe/tcharge} {tstart} 0.1n 0.1n {tcharge-0.1n})

* Hold the transient noise sources at zero, because the figures are mean responses
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
* Inject through the capacitor, then drive the same charge as an ideal current at the same time
set stop = 3.2e-6
tran 0.1n $stop
meas tran baseline AVG v(out) from=2.9u to=3u
meas tran peak MAX v(out) from=3u to=$stop
let injected = (peak - baseline) * 1000
set injected_mv = "$&injected"
alterparam inject = 0
reset
tran 0.1n $stop
meas tran baseline AVG v(out) from=2.9u to=3u
meas tran peak MAX v(out) from=3u to=$stop
let ideal = (peak - baseline) * 1000
let error = ($injected_mv - ideal) / ideal * 100
echo "injected_peak_mv = $injected_mv"
echo "ideal_peak_mv = $&ideal"
echo "injection_error_pct = $&error"
.endc
.end
