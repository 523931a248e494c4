* supply: quiescent analog current of one channel
* The column base runs from its own supply, so VDDA carries the channel's current alone.

Vdda VDDA 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30

* Reference currents from the periphery
Ifold VCOL IREF_FOLD 650n
Icas VCOL IREF_CAS 200n
Iout IREF_OUT 0 200n
Ikrum VCOL IREF_KRUM 10n
Isink IREF_SINK 0 15n

Xbias VCOL 0 IREF_FOLD IREF_CAS IREF_OUT IREF_KRUM IREF_SINK VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK column_bias
Xdut VDDA 0 IN OUT VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK channel
Cdet IN 0 100f

.control
op
let current = -i(vdda) * 1e6
echo "analog_current_ua = $&current"
let offset = (v(out) - v(vref)) * 1000
echo "baseline_offset_mv = $&offset"
.endc
.end
