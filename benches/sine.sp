* rejection of a sinusoid integrated over whole periods, against a dc input of the same amplitude
.param vsin=0.006
.param cycles=1
.param vcm=0.9
.param tbit=1e-4
.param ibias_scale=1
.param vdd=1.8

* the integration window from the reset release to the rising edge
.param reset_delay=70n
.param window_start={tbit/2+reset_delay}
.param frequency={cycles/(tbit/2-reset_delay)}

vsup vdd 0 {vdd}

* one reset phase and one integration, then the rising edge at tbit
vphase phase 0 pwl(0 1 {tbit/2} 1 {tbit/2+1n} 0 {tbit} 0 {tbit+1n} 1)
bclock clk 0 v=v(vdd)*v(phase)

* dc copy
ibias_dc vdd ibias_dc {ibias_scale*2e-8}
binp_dc inp_dc 0 v=vcm+vsin/2
binn_dc inn_dc 0 v=vcm-vsin/2
xdc vdd 0 inp_dc inn_dc ibias_dc clk dout_dc integrating_sampler

* sine copy, starting from zero at the start of the window
ibias_sine vdd ibias_sine {ibias_scale*2e-8}
vsine sine 0 sin(0 1 {frequency} {window_start})
binp_sine inp_sine 0 v=vcm+v(sine)*vsin/2
binn_sine inn_sine 0 v=vcm-v(sine)*vsin/2
xsine vdd 0 inp_sine inn_sine ibias_sine clk dout_sine integrating_sampler

* differential outputs in mV
bdc output_dc 0 v=1000*(v(xdc.outp)-v(xdc.outn))
bsine output_sine 0 v=1000*(v(xsine.outp)-v(xsine.outn))

* gear, because the trapezoidal rule rings after the clock edges and moves the sine's residue by a third
* steps of at most a hundredth of the sine's period at four cycles
.options method=gear
.tran 0.1u {tbit+1u} 0 0.1u

.meas tran output_dc_mv find v(output_dc) at={tbit}
.meas tran output_sine_mv find v(output_sine) at={tbit}
.meas tran rejection_db param='20*log10(abs(output_dc_mv)/abs(output_sine_mv))'
.end
