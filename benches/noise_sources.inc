* Transient noise sources, written by benches/fit_noise_sources.py; run it again rather than edit this file
* Fitted to the noise bench run at tt, 1.2 V, 27 C on commit f841a60, from 1e+04 to 2.5e+08 Hz
* Series 22.97 nV/rtHz between the detector and IN, parallel 54.24 fA/rtHz from IN to ground
* Each source holds a Gaussian value for noise_step, so its one-sided density is 2 sigma^2 noise_step
.param noise_step=2e-09 noise_vser=0.000363174 noise_ipar=8.57542e-10
