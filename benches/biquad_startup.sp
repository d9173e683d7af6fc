bunting_biquad start-up: power-up, calibration and a two-tone input in one transient
.param ibias=1
.include header.spice
.include cells.spice
.include spice/bunting_biquad.spice

* supplies ramp up over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vib_supply vib 0 pwl(0 0 10u {vdd})

* reset released at 15 us
vrst rst_source 0 pwl(0 0 15u 0 15.005u {vdd})

* 10 kHz and 1 MHz, 10 mV peak each, from 65 us
* The tones are in series, so the 1 kOhm source resistor takes their sum.
vin_source vin_low 0 dc 0.9 sin(0.9 10m 10k 65u)
vin_high vin_source vin_low sin(0 10m 1meg 65u)

.include benches/biquad_tb.spice
.include benches/biquad_sar.spice

.control
set num_threads=1
save v(lpo) v(vin) v(clk) v(rst_n) v(done)
tran 20n 265u 0 20n
wrdata tones.txt v(lpo) v(vin) v(clk) v(rst_n) v(done)
echo RESULT ibias_scale $&ibias_scale
.endc
.end
