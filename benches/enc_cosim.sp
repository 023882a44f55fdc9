BIAFAD encoder co-simulation through biafad_digital
* ============================================================================
* enc_cosim.sp   Encoder co-simulation check through the bridges
* ============================================================================

.param vdd=1.8 dvdd=1.8
.include ../spice/biafad_digital.spice

* ----------------------------------------------------------------------------
* Supplies and control pins
* ----------------------------------------------------------------------------

VDVDD  dvdd   0 {dvdd}
VDVSS  dvss   0 0
VCLK   s_clk  0 pulse (0 {dvdd} 0 100p 100p 4.9n 10n)
VEN    s_en   0 pwl (0 {dvdd} 110.5n {dvdd} 110.6n 0 130.5n 0 130.6n {dvdd})
VRST   s_rst  0 pwl (0 0 12n 0 12.1n {dvdd})

RCLK   s_clk  clk   200
REN    s_en   en    200
RRST   s_rst  rst_n 200

* ----------------------------------------------------------------------------
* Comparator patterns
* ----------------------------------------------------------------------------

* One pattern per clock period, changing 0.5 ns after CLK rises:
*   period   0     1     2     3     4     5     6     7     8     9     10    11    12    13
*   x        40.5  0.5   15.5  16.5  31.5  40.5  63.5  70.0  -5.0  15.5  21.5  50.5  50.5  50.5
* Period 0 is in reset, C2 trips 3 LSB early in period 9, and EN is low for
* the falling edges of periods 11 and 12.
VF0  s_f0 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 80.5n {vdd} 80.6n 0 100.5n 0 100.6n {vdd})
VF1  s_f1 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 80.5n {vdd} 80.6n 0 100.5n 0 100.6n {vdd})
VF2  s_f2 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 80.5n {vdd} 80.6n 0 100.5n 0 100.6n {vdd} 110.5n {vdd} 110.6n 0)
VF3  s_f3 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd} 110.5n {vdd} 110.6n 0)
VF4  s_f4 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd} 110.5n {vdd} 110.6n 0)
VF5  s_f5 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0)
VF6  s_f6 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 60.5n {vdd} 60.6n 0
+ 80.5n 0 80.6n {vdd} 90.5n {vdd} 90.6n 0)
VF7  s_f7 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 30.5n {vdd} 30.6n 0
+ 40.5n 0 40.6n {vdd} 70.5n {vdd} 70.6n 0 80.5n 0 80.6n {vdd} 100.5n {vdd} 100.6n 0)
VC0  s_c0 0 pwl (0 0 0.5n 0 0.6n {vdd} 80.5n {vdd} 80.6n 0 90.5n 0 90.6n {vdd})
VC1  s_c1 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 80.5n {vdd} 80.6n 0
+ 90.5n 0 90.6n {vdd})
VC2  s_c2 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 30.5n 0 30.6n {vdd} 80.5n {vdd} 80.6n 0
+ 90.5n 0 90.6n {vdd})
VC3  s_c3 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 40.5n 0 40.6n {vdd} 80.5n {vdd} 80.6n 0
+ 110.5n 0 110.6n {vdd})
VC4  s_c4 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 80.5n {vdd} 80.6n 0
+ 110.5n 0 110.6n {vdd})
VC5  s_c5 0 pwl (0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd} 80.5n {vdd} 80.6n 0
+ 110.5n 0 110.6n {vdd})
VC6  s_c6 0 pwl (0 0 60.5n 0 60.6n {vdd} 80.5n {vdd} 80.6n 0 110.5n 0 110.6n {vdd})
VC7  s_c7 0 pwl (0 0 60.5n 0 60.6n {vdd} 80.5n {vdd} 80.6n 0)
VC8  s_c8 0 pwl (0 0 70.5n 0 70.6n {vdd} 80.5n {vdd} 80.6n 0)

RF0    s_f0   f0    200
RF1    s_f1   f1    200
RF2    s_f2   f2    200
RF3    s_f3   f3    200
RF4    s_f4   f4    200
RF5    s_f5   f5    200
RF6    s_f6   f6    200
RF7    s_f7   f7    200
RC0    s_c0   c0    200
RC1    s_c1   c1    200
RC2    s_c2   c2    200
RC3    s_c3   c3    200
RC4    s_c4   c4    200
RC5    s_c5   c5    200
RC6    s_c6   c6    200
RC7    s_c7   c7    200
RC8    s_c8   c8    200

* ----------------------------------------------------------------------------
* Encoder and output load
* ----------------------------------------------------------------------------

XENC f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5 c6 c7 c8 clk en rst_n
+ d0 d1 d2 d3 d4 d5 dvdd dvss biafad_digital

CD0    d0     0     20f
CD1    d1     0     20f
CD2    d2     0     20f
CD3    d3     0     20f
CD4    d4     0     20f
CD5    d5     0     20f

* ----------------------------------------------------------------------------
* Run and read
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 140n

let level = 0.5 * v(dvdd)
let code = (v(d0) gt level) + 2 * (v(d1) gt level) + 4 * (v(d2) gt level)
+ + 8 * (v(d3) gt level) + 16 * (v(d4) gt level) - 32 * (v(d5) gt level)

compose expected values 0 (-32) (-17) (-16) (-1) 8 31 31 (-32) (-17) (-11) (-11) (-11) 18
let mismatches = 0
let period = 0
while period < 14
  let sample_time = period * 10n + 9n
  meas tran code_$&period find code at=$&sample_time
  let reading = code_$&period
  let wanted = expected[$&period]
  if reading ne wanted
    let mismatches = mismatches + 1
  end
  let period = period + 1
end
echo "mismatches = $&mismatches"
.endc

.end
