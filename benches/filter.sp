* filter: corner frequency of the column base's bias-line filters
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

* Feed the reference currents, with a small-signal part on the three filtered lines
.param iref_fold=650n iref_cas=200n iref_out=200n iref_krum=10n iref_sink=15n iref_disc=170n iref_trim=13n
Ifold VCOL IREF_FOLD {iref_fold} ac 1n
Icas VCOL IREF_CAS {iref_cas} ac 1n
Iout IREF_OUT 0 {iref_out} ac 1n
Ikrum VCOL IREF_KRUM {iref_krum}
Isink IREF_SINK 0 {iref_sink}
Idisc VCOL IREF_DISC {iref_disc}
Itrim VCOL IREF_TRIM {iref_trim}

Xbias VCOL 0 IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK IREF_DISC IREF_TRIM VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM column_bias
Xdut VDDA 0 IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN TRIM3 TRIM2 TRIM1 TRIM0 HIT channel
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet IN 0 {cdet}

.control
* Take each line over the diode node that feeds it
ac dec 40 0.1 100meg
let fold = vdb(vbp_fold) - vdb(xbias.fold_diode)
let cascode = vdb(vbp_cas) - vdb(xbias.cas_diode)
let output = vdb(vbn_out) - vdb(xbias.out_diode)
meas ac fold_corner WHEN fold=-3 FALL=1
meas ac cascode_corner WHEN cascode=-3 FALL=1
meas ac output_corner WHEN output=-3 FALL=1

* Report the corners in kHz
let fold_khz = fold_corner / 1000
let cascode_khz = cascode_corner / 1000
let output_khz = output_corner / 1000
echo "fold_filter_khz = $&fold_khz"
echo "cascode_filter_khz = $&cascode_khz"
echo "output_filter_khz = $&output_khz"

* Report the offset of each line from its diode node
op
let fold_offset = (v(vbp_fold) - v(xbias.fold_diode)) * 1000
let cascode_offset = (v(vbp_cas) - v(xbias.cas_diode)) * 1000
let output_offset = (v(vbn_out) - v(xbias.out_diode)) * 1000
echo "fold_filter_offset_mv = $&fold_offset"
echo "cascode_filter_offset_mv = $&cascode_offset"
echo "output_filter_offset_mv = $&output_offset"
.endc
.end
