* pulse: peaking time and linearity of the CSA from 1000 to 10000 e-
* The column base runs from its own supply, as in the supply bench.

.param qe=1.602e-19 electrons=1000 tcharge=1n tstart=20n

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

* Hold the transient noise sources at zero, because the figures are mean responses
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
* Sweep the charge, keeping the window that the post script reads
set start = 20e-9
set stop = 200e-9
alterparam tstart = $start
echo "charge_e start_s stop_s baseline_v peak_v peak_time_s" > pulse_points.txt
* Keep the output 150 ns after each charge too, which the sizing model's calibration reads for the discharge
set late = 170e-9
echo "charge_e late_s late_v" > pulse_late.txt
foreach charge 1000 2000 3000 4000 5000 6000 7000 8000 9000 10000
  alterparam electrons = $charge
  reset
  tran 0.1n $stop
  meas tran baseline AVG v(out) from=5n to=$start
  meas tran peak MAX v(out) from=$start to=$stop
  meas tran tpeak MAX_AT v(out) from=$start to=$stop
  echo "$charge $start $stop $&baseline $&peak $&tpeak" >> pulse_points.txt
  meas tran later FIND v(out) AT=$late
  echo "$charge $late $&later" >> pulse_late.txt
end
.endc
.end
