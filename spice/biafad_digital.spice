* ============================================================================
* biafad_digital.spice   Encoder co-simulation with its pin bridges
* ============================================================================

.subckt biafad_digital F0 F1 F2 F3 F4 F5 F6 F7 C0 C1 C2 C3 C4 C5 C6 C7 C8 CLK EN RST_N
+ D0 D1 D2 D3 D4 D5 DVDD DVSS

* ----------------------------------------------------------------------------
* Bridge and library models
* ----------------------------------------------------------------------------

* The d_cosim delay stands for the register's clock to output at slow, an
* estimate. Without a library the run goes on with every output low, which
* reads as the reset code.

.model enc_comparator_in adc_bridge (in_low={vdd/2}  in_high={vdd/2}  rise_delay=50p fall_delay=50p)
.model enc_pin_in        adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p)
.model enc_logic         d_cosim    (simulation="$ROOT/build/enc/biafad_enc_top.so" delay=300p)
.model enc_out           dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=150p t_fall=150p)

* ----------------------------------------------------------------------------
* Input loads
* ----------------------------------------------------------------------------

CF0    F0    DVSS 5f    $ gate and wire, estimate
CF1    F1    DVSS 5f    $ gate and wire, estimate
CF2    F2    DVSS 5f    $ gate and wire, estimate
CF3    F3    DVSS 5f    $ gate and wire, estimate
CF4    F4    DVSS 5f    $ gate and wire, estimate
CF5    F5    DVSS 5f    $ gate and wire, estimate
CF6    F6    DVSS 5f    $ gate and wire, estimate
CF7    F7    DVSS 5f    $ gate and wire, estimate
CC0    C0    DVSS 5f    $ gate and wire, estimate
CC1    C1    DVSS 5f    $ gate and wire, estimate
CC2    C2    DVSS 5f    $ gate and wire, estimate
CC3    C3    DVSS 5f    $ gate and wire, estimate
CC4    C4    DVSS 5f    $ gate and wire, estimate
CC5    C5    DVSS 5f    $ gate and wire, estimate
CC6    C6    DVSS 5f    $ gate and wire, estimate
CC7    C7    DVSS 5f    $ gate and wire, estimate
CC8    C8    DVSS 5f    $ gate and wire, estimate
CCLK   CLK   DVSS 5f    $ gate and wire, estimate
CEN    EN    DVSS 5f    $ gate and wire, estimate
CRST   RST_N DVSS 5f    $ gate and wire, estimate
CDVDD  DVDD  DVSS 500f  $ cell rows and decap fill, estimate

* ----------------------------------------------------------------------------
* Bridges and encoder
* ----------------------------------------------------------------------------

* vlnggen takes each vector most significant bit first, so the inputs run
* from din[19] (RST_N) down to din[0] (F0) and the outputs from D5 to D0.
acomparators [C8 C7 C6 C5 C4 C3 C2 C1 C0 F7 F6 F5 F4 F3 F2 F1 F0]
+ [c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] enc_comparator_in
apins [RST_N EN CLK] [rst_n_d en_d clk_d] enc_pin_in

aencoder [rst_n_d en_d clk_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] [d5_d d4_d d3_d d2_d d1_d d0_d] enc_logic

aoutputs [d5_d d4_d d3_d d2_d d1_d d0_d] [D5 D4 D3 D2 D1 D0] enc_out

.ends biafad_digital
