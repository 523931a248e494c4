* column16: quiescent analog current of one channel at every trim code, 16 channels on one column base
* The supply_column deck with 12 more rows on the bias lines, for a column of a 16-row matrix. The other
* rows run from their own source, so VDDA carries the measured channel alone.
* The post script reports the code that draws the most.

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

* Reference currents from the periphery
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
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet IN 0 {cdet}

* Load the bias lines with the other rows of the column, each at the middle trim code
Vrows VDDA_ROWS 0 {vdd}
Xrow1 VDDA_ROWS 0 IN_ROW1 OUT_ROW1 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW1 channel
Xrow2 VDDA_ROWS 0 IN_ROW2 OUT_ROW2 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW2 channel
Xrow3 VDDA_ROWS 0 IN_ROW3 OUT_ROW3 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW3 channel
Xrow4 VDDA_ROWS 0 IN_ROW4 OUT_ROW4 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW4 channel
Xrow5 VDDA_ROWS 0 IN_ROW5 OUT_ROW5 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW5 channel
Xrow6 VDDA_ROWS 0 IN_ROW6 OUT_ROW6 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW6 channel
Xrow7 VDDA_ROWS 0 IN_ROW7 OUT_ROW7 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW7 channel
Xrow8 VDDA_ROWS 0 IN_ROW8 OUT_ROW8 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW8 channel
Xrow9 VDDA_ROWS 0 IN_ROW9 OUT_ROW9 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW9 channel
Xrow10 VDDA_ROWS 0 IN_ROW10 OUT_ROW10 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW10 channel
Xrow11 VDDA_ROWS 0 IN_ROW11 OUT_ROW11 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW11 channel
Xrow12 VDDA_ROWS 0 IN_ROW12 OUT_ROW12 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW12 channel
Xrow13 VDDA_ROWS 0 IN_ROW13 OUT_ROW13 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW13 channel
Xrow14 VDDA_ROWS 0 IN_ROW14 OUT_ROW14 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW14 channel
Xrow15 VDDA_ROWS 0 IN_ROW15 OUT_ROW15 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW15 channel
Cdet_row1 IN_ROW1 0 {cdet}
Cdet_row2 IN_ROW2 0 {cdet}
Cdet_row3 IN_ROW3 0 {cdet}
Cdet_row4 IN_ROW4 0 {cdet}
Cdet_row5 IN_ROW5 0 {cdet}
Cdet_row6 IN_ROW6 0 {cdet}
Cdet_row7 IN_ROW7 0 {cdet}
Cdet_row8 IN_ROW8 0 {cdet}
Cdet_row9 IN_ROW9 0 {cdet}
Cdet_row10 IN_ROW10 0 {cdet}
Cdet_row11 IN_ROW11 0 {cdet}
Cdet_row12 IN_ROW12 0 {cdet}
Cdet_row13 IN_ROW13 0 {cdet}
Cdet_row14 IN_ROW14 0 {cdet}
Cdet_row15 IN_ROW15 0 {cdet}

.control
* Sweep the trim code, one operating point a code
echo "code current_ua baseline_offset_mv" > supply_codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let current = -i(vdda) * 1e6
  let offset = (v(out) - v(vref)) * 1000
  echo "$code $&current $&offset" >> supply_codes.txt
end

* Report the fold line's offset from its diode node, at the last code
let fold_offset = (v(vbp_fold) - v(xbias.fold_diode)) * 1000
echo "fold_filter_offset_mv = $&fold_offset"
.endc
.end
