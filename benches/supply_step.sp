* supply_step: charge that a 10 mV step of the analog supply puts on the CSA output
* The column base runs from VCOL and the channel from VDDA; in a matrix both are one analog supply.

.param qe=1.602e-19 electrons=0 tcharge=1n tevent=50n tedge=1n pixel_step=0 column_step=0

* Step each supply from its operating point at tevent
Vdda VDDA 0 pwl(0 {vdd} {tevent} {vdd} {tevent+tedge} {vdd+pixel_step})
Vcol VCOL 0 pwl(0 {vdd} {tevent} {vdd} {tevent+tedge} {vdd+column_step})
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
Isig DET 0 dc 0 pulse(0 {electrons*qe/tcharge} {tevent} 0.1n 0.1n {tcharge-0.1n})

* Hold the transient noise sources at zero, because the figures are mean responses
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
set wr_singlescale
set charge = 200
set step = 0.01
set event = 50e-9
set stop = 350e-9
alterparam tevent = $event
echo "event_s stop_s charge_e step_v" > supply_step_setup.txt
echo "$event $stop $charge $step" >> supply_step_setup.txt

* Measure the gain of a 200 e- pulse, as the noise bench does
alterparam electrons = $charge
reset
tran 0.1n $stop
wrdata supply_step_gain.txt v(out) v(vdda) v(vcol)

* Step VDDA and VCOL together without charge
alterparam electrons = 0
alterparam pixel_step = $step
alterparam column_step = $step
reset
tran 0.1n $stop
wrdata supply_step_whole.txt v(out) v(vdda) v(vcol)

* Step the pixel's VDDA alone
alterparam column_step = 0
reset
tran 0.1n $stop
wrdata supply_step_pixel.txt v(out) v(vdda) v(vcol)
.endc
.end
