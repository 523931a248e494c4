* pixel: configuration written through the latches, then a charge that fires HIT_OUT or leaves it low
* The column base runs from its own supply, as in the supply bench, and the pixel's logic from VDDD.

.param qe=1.602e-19 electrons=1500 tcharge=1n tstart=1000n

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vcol VCOL 0 {vdd}
Vref VREF 0 0.30
* Set the threshold step, which puts the sample without mismatch at 1000 e- at tt (threshold bench)
.param vstep=16.6m
Vth VTH VREF {vstep}

* Set the configuration for the charge, and the injection bit of the second write
.param code=8 inj_en=1 mask=0 second_inj_en=0

* Start with the latches transparent and the data lines at the complement of the configuration, so
* that the operating point is defined and the write must flip every latch. The lines return to the
* complement after each strobe pulse, so that a latch which does not hold is seen.
.param tedge=0.5n tclose=20n tdata=50n tstrobe=100n twidth=50n tdone=200n tsecond=1600n
.param tsecond_strobe={tsecond+tstrobe-tdata} tsecond_done={tsecond+tdone-tdata}
Vstrobe STROBE 0 pwl(0 {vdd} {tclose} {vdd} {tclose+tedge} 0
+ {tstrobe} 0 {tstrobe+tedge} {vdd} {tstrobe+twidth} {vdd} {tstrobe+twidth+tedge} 0
+ {tsecond_strobe} 0 {tsecond_strobe+tedge} {vdd} {tsecond_strobe+twidth} {vdd} {tsecond_strobe+twidth+tedge} 0)

* Drive a data line with its value around each strobe pulse and its complement elsewhere
.subckt data_line D first=0 second=0
Vdata D 0 pwl(0 {vdd*(1-first)} {tdata} {vdd*(1-first)} {tdata+tedge} {vdd*first}
+ {tdone} {vdd*first} {tdone+tedge} {vdd*(1-first)}
+ {tsecond} {vdd*(1-first)} {tsecond+tedge} {vdd*second}
+ {tsecond_done} {vdd*second} {tsecond_done+tedge} {vdd*(1-first)})
.ends

* Split the trim code into its bits
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Xdata3 D_TRIM3 data_line first={bit3} second={bit3}
Xdata2 D_TRIM2 data_line first={bit2} second={bit2}
Xdata1 D_TRIM1 data_line first={bit1} second={bit1}
Xdata0 D_TRIM0 data_line first={bit0} second={bit0}
Xdata_inj D_INJ_EN data_line first={inj_en} second={second_inj_en}
Xdata_mask D_MASK data_line first={mask} second={mask}

* Hold VCAL low through both writes, then step it in 1 ns
.param tvcal=2500n vcal_step=1.2
Vcal VCAL 0 pwl(0 0 {tvcal} 0 {tvcal+1n} {vcal_step})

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
Xdut VDDA VDDD 0 IN VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL
+ D_TRIM3 D_TRIM2 D_TRIM1 D_TRIM0 D_INJ_EN D_MASK STROBE HIT_OUT pixel

* Draw the collected charge out of the detector
* Set the detector capacitance, a parameter so that a bench can run another sensor's design
.param cdet=100f
Cdet DET 0 {cdet}
Isig DET 0 dc 0 pulse(0 {electrons*qe/tcharge} {tstart} 0.1n 0.1n {tcharge-0.1n})

* Hold the transient noise sources at zero, because the figures are mean responses
Vnser DET IN dc 0 trnoise(0 0 0 0)
Inpar IN 0 dc 0 trnoise(0 0 0 0)

.control
* Set the configuration and the times once, so that the sources and the post script agree. The window
* opens 700 ns after the data lines return, because a write kicks IN of the extracted pixel by about
* 500 e- and the CSA takes 400 ns or more to recover. The quiet run's second write follows its window.
set wr_singlescale
set code = 8
set inj_en = 1
set opening = 900e-9
set start = 1000e-9
set closing = 1600e-9
set second = 1600e-9
set vcal = 2500e-9
set stop = 2700e-9
alterparam code = $code
alterparam inj_en = $inj_en
alterparam tstart = $start
alterparam tsecond = $second
alterparam tvcal = $vcal
echo "charge_e code inj_en mask vddd_v opening_s charge_s closing_s" > pixel_setup.txt
echo "second_write_s strobe_closed_s vcal_s stop_s" > pixel_vcal.txt

* Cap the time step at 1 ns, not the 0.1 ns print step. The firing figures and the gain stay the same
* and a run is about six times faster, but the sub-ns spike of a latch write is sampled coarsely.
set most = 1e-9

* Fire the unmasked pixel with 1500 e-
set charge = 1500
set mask = 0
alterparam electrons = $charge
alterparam mask = $mask
reset
tran 0.1n $closing 0 $most
wrdata pixel_{$charge}_{$mask} v(hit_out) v(xdut.out) v(xdut.hit) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.inj_en) v(xdut.mask) v(d_inj_en) v(vcal)
let supply = v(vddd)[0]
echo "$charge $code $inj_en $mask $&supply $opening $start $closing" >> pixel_setup.txt

* Leave it quiet with 500 e-, then clear INJ_EN by a second write and step VCAL
set charge = 500
alterparam electrons = $charge
reset
tran 0.1n $stop 0 $most
wrdata pixel_{$charge}_{$mask} v(hit_out) v(xdut.out) v(xdut.hit) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.inj_en) v(xdut.mask) v(d_inj_en) v(vcal)
let supply = v(vddd)[0]
echo "$charge $code $inj_en $mask $&supply $opening $start $closing" >> pixel_setup.txt

* Record the second write, whose strobe closes 100 ns after its data lines change
let closed = $second + 100e-9
echo "$second $&closed $vcal $stop" >> pixel_vcal.txt

* Mask the pixel and fire it with 1500 e- again
set charge = 1500
set mask = 1
alterparam electrons = $charge
alterparam mask = $mask
reset
tran 0.1n $closing 0 $most
wrdata pixel_{$charge}_{$mask} v(hit_out) v(xdut.out) v(xdut.hit) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.inj_en) v(xdut.mask) v(d_inj_en) v(vcal)
let supply = v(vddd)[0]
echo "$charge $code $inj_en $mask $&supply $opening $start $closing" >> pixel_setup.txt
.endc
.end
