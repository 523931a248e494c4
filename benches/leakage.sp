* leakage: CSA baseline with sensor leakage drawn out of the input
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

* Draw the leakage out of the detector, like the signal electrons
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet DET 0 {cdet}
Ileak DET 0 dc 0

* Place the transient noise sources, which are zero at DC
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
* Sweep the leakage over 0, 5, 10 and 15 nA
dc Ileak 0 15n 5n
let base = v(out)[0]
let shift = (v(out)[2] - base) * 1000
let margin = (v(out)[3] - base) * 1000

* Report the shifts with their sign, then as magnitudes
echo "baseline_v = $&base"
echo "baseline_shift_signed_mv = $&shift"
echo "baseline_shift_15na_signed_mv = $&margin"
let shift = abs(shift)
let margin = abs(margin)
echo "baseline_shift_mv = $&shift"
echo "baseline_shift_15na_mv = $&margin"
.endc
.end
