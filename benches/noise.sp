orpin noise: output current noise at Z in run mode, codes 32 and 63
* ============================================================================
* noise.sp  Z output noise, 1 kHz to 1 MHz
* ============================================================================
.include spice/orpin_analog.spice

* supplies
vdd  vdd  0 {vdd}
vddl vddl 0 {vddl}

* bench resistors are noiseless, so that only the conveyor's noise is counted
vy      yset 0 2.1
ry      yset y 1k noisy=0
vswitch yhold 0 2.1
rsense  x yhold 20k noisy=0
isense  x yhold dc 0 ac 1
cx      x 0 1p

* Z load
rz     z zref 2k noisy=0
cz     z zref 1p
vzref  zref 0 2.5

* code 32 or 63, run mode
vhigh   high 0 {vddl}
vlow    low  0 0
rcode5  high code5 1k noisy=0
rcode4  low  code4 1k noisy=0
rcode3  low  code3 1k noisy=0
rcode2  low  code2 1k noisy=0
rcode1  low  code1 1k noisy=0
rcode0  low  code0 1k noisy=0
rcal    0 cal 1k noisy=0
rreset  0 rst_cap 1k noisy=0
rclk    0 cmp_clk 1k noisy=0

xdut y x x z vdd vddl 0 code5 code4 code3 code2 code1 code0 cal rst_cap cmp_clk cmp good
+    orpin_analog

* next stage of the logic outputs
xloadcmp  cmp  0 0 vddl vddl cmp_in  sky130_fd_sc_hd__buf_1
xloadgood good 0 0 vddl vddl good_in sky130_fd_sc_hd__buf_1

.control
op
set logic_high = "$&v(vddl)"
set worst_rms = -1
foreach code 32 63
  if $code = 63
    alter vlow dc=$logic_high
  end
  noise v(z,zref) isense dec 20 1k 1meg
  setplot previous

  * Z noise current is the load voltage noise times the load admittance
  let admittance = sqrt(1 / 4e6 + (2 * pi * frequency * 1p)^2)
  let current_density = onoise_spectrum * admittance
  let current_power = current_density^2
  let current_integral = integ(current_power)
  let out_rms_na = sqrt(current_integral[length(current_integral) - 1]) * 1e9
  print out_rms_na

  * the noisier code's density goes to the datasheet
  if out_rms_na > $worst_rms
    set worst_rms = "$&out_rms_na"
    set worst_curve = {$curplot}.current_density
    set worst_code = $code
  end
end
if $worst_rms >= 0
  wrdata noise.txt $worst_curve
end

* ----------------------------------------------------------------------------
* Contributors
* ----------------------------------------------------------------------------

* The noisier code is run again with each device's share integrated over
* the band. sqrnoise keeps the shares squared, so a device that the kit gives
* negative thermal noise shows as a negative power instead of nan.
if $worst_rms >= 0
  if $worst_code = 32
    alter vlow dc=0
  end
  set sqrnoise
  noise v(z,zref) isense dec 20 1k 1meg 1
  print all > contributors.txt
end
.endc
.end
