SOPLA matched 3 dB pad for the noise figure
* ----------------------------------------------------------------------------
* rf_pad3db.sp  Matched 3 dB pad for the noise figure
* ----------------------------------------------------------------------------
* Resistor temperatures are set with dtemp from the circuit temperature.
* ngspice 45 accepts an instance temp=16.85 as well, but its .noise then runs
* that resistor at 290 K plus TNOM in Celsius (317 K at the default TNOM).

.param tcircuit = 27
.param tsource  = 16.85
.param tpad     = 16.85
.temp {tcircuit}

* source at 290 K
vin      in   0    dc 0 ac 1
rsource  in   a    50        dtemp={tsource-tcircuit}

* T pad, loss exactly 2
rseries1 a    mid  8.578644  dtemp={tpad-tcircuit}
rshunt   mid  0    141.4214  dtemp={tpad-tcircuit}
rseries2 mid  out  8.578644  dtemp={tpad-tcircuit}

* noiseless load
rload    out  0    50        noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vin lin 5 3.1e9 4.8e9
setplot noise1
wrdata pad3db_inoise.txt inoise_spectrum
ac lin 5 3.1e9 4.8e9
wrdata pad3db_ac.txt v(out) v(mid)
unset wr_singlescale
wrdata pad3db_ac_repeated.txt v(out) v(mid)
.endc

.end
