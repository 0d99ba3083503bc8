clkbuf bench
* =============================================================================
* clkbuf.sp    Clock buffer into 100 fF from a ring-like wave
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd  VDD  0  {vdd}
Vdd2 VDD2 0  {vdd}

* -----------------------------------------------------------------------------
* Ring-like drive, 300 ps edges through 200 Ohm
* -----------------------------------------------------------------------------
Vring SOURCE 0    PULSE(0 {vdd} 0.2n 300p 300p 200p 1n)
Rring SOURCE RING 200

Xbuffer VDD 0 RING CLK_OUT clkbuf
Cload   CLK_OUT 0 100f

* -----------------------------------------------------------------------------
* Input charge on a slow ramp, separate supply
* -----------------------------------------------------------------------------
* The ramp source drives the gate directly, so its charge is the gate's alone.
Vramp   RAMP 0    PWL(0 0 1n 0 6n {vdd} 14n {vdd})
Xprobe  VDD2 0 RAMP PROBE_OUT clkbuf
Cprobe  PROBE_OUT 0 100f

.tran 1p 14n

.control
set num_threads=1
run

let supply = v(vdd)[0]
let low    = 0.2*supply
let mid    = 0.5*supply
let high   = 0.8*supply

* edges, fifth cycle onwards
meas tran rise_s  trig v(clk_out) val=$&low  rise=6 targ v(clk_out) val=$&high rise=6
meas tran fall_s  trig v(clk_out) val=$&high fall=6 targ v(clk_out) val=$&low  fall=6

* duty cycle over one period
meas tran up1    when v(clk_out)=$&mid rise=6
meas tran up2    when v(clk_out)=$&mid rise=7
meas tran down1  when v(clk_out)=$&mid fall=1 td=$&up1

* delay, mean of both edges
meas tran in_up    when v(ring)=$&mid rise=6
meas tran in_down  when v(ring)=$&mid fall=6
meas tran out_up   when v(clk_out)=$&mid rise=1 td=$&in_up
meas tran out_down when v(clk_out)=$&mid fall=1 td=$&in_down

* supply power over four whole periods
meas tran supply_a avg i(vdd) from=6.2n to=10.2n

* gate charge of the probe
meas tran ramp_q integ i(vramp) from=0.5n to=13n

let rise_ps  = rise_s*1e12
let fall_ps  = fall_s*1e12
let duty_pct = 100*(down1 - up1)/(up2 - up1)
let delay_ps = 0.5e12*((out_up - in_up) + (out_down - in_down))
let power_mw = -supply_a*supply*1e3
let cin_ff   = -ramp_q/supply*1e15

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
.endc

.end
