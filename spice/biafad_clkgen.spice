* ============================================================================
* biafad_clkgen.spice   Clock phases, decided detector and enables
* ============================================================================

.subckt biafad_clkgen CLK EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ STRB PS TRK TRKB HLD HLDB ENA ENAB AVDD AVSS

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
xgate   CLK EN NCLK            AVDD AVSS biafad_gnand2x4
xcki    NCLK CKI               AVDD AVSS biafad_ginv4

* ----------------------------------------------------------------------------
* Decided detector and decided latch
* ----------------------------------------------------------------------------
xall0   D0 D1 D2 ALL0          AVDD AVSS biafad_gnand3
xall1   D3 D4 D5 ALL1          AVDD AVSS biafad_gnand3
xall2   D6 D7 D8 ALL2          AVDD AVSS biafad_gnand3
xall3   D9 D10 D11 ALL3        AVDD AVSS biafad_gnand3
xall4   D12 D13 D14 ALL4       AVDD AVSS biafad_gnand3
xall5   D15 D16 ALL5           AVDD AVSS biafad_gnand2
xall6   ALL0 ALL1 ALL2 ALL6    AVDD AVSS biafad_gnor3
xall7   ALL3 ALL4 ALL5 ALL7    AVDD AVSS biafad_gnor3
xall8   ALL6 ALL7 ALLB         AVDD AVSS biafad_gnand2

* Set once all 17 have decided, cleared while CLK is low. The strobe ends at
* the latch, not at the detector, whose inputs fall as the comparators reset.
xdl     ALLB DLB DL            AVDD AVSS biafad_gnand2
xdlb    CKI DL DLB             AVDD AVSS biafad_gnand2

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* High from the CLK rise until the decided latch sets. A comparator still
* undecided at the maximum delay keeps its strobe and resets at the CLK fall.
* Three drive-16 stages: the fine comparators' kick-return capacitors add
* 0.8 pF to the strobe line.
xstrb0  CKI DLB STRBN          AVDD AVSS biafad_gnand2x4
xstrb1  STRBN STRB1            AVDD AVSS biafad_ginv4
xstrb2  STRB1 STRB2            AVDD AVSS biafad_ginv16
xstrb3  STRB2 STRB             AVDD AVSS biafad_ginv16
xstrb4  STRB2 STRB             AVDD AVSS biafad_ginv16
xstrb5  STRB2 STRB             AVDD AVSS biafad_ginv16

* ----------------------------------------------------------------------------
* Maximum decision time
* ----------------------------------------------------------------------------
* Long-channel stages hold this delay within 15% over the corners. It runs
* from the gated clock and sets 1.25 ns at ss_cold rather than 1.5 ns, so
* that tracking keeps 3.5 ns there.
xdly1   CKI DLY1               AVDD AVSS biafad_gdly
xdly2   DLY1 DLY2              AVDD AVSS biafad_gdly
xdly3   DLY2 DLYB              AVDD AVSS biafad_ginv4

* ----------------------------------------------------------------------------
* Track start and plate-switch phase
* ----------------------------------------------------------------------------
* Tracking starts at the decided latch or at the maximum delay. PS falls two
* stages after CLK, straight from the clock gate, because its fall is the
* sampling instant.
xts     DLB DLYB TS            AVDD AVSS biafad_gnand2x4
xtsb    TS TSB                 AVDD AVSS biafad_ginv16
xps     NCLK TSB PS            AVDD AVSS biafad_gnor2x4
xpsl    NCLK TSB PSL           AVDD AVSS biafad_gnor2x2

* ----------------------------------------------------------------------------
* Track and hold with non-overlap
* ----------------------------------------------------------------------------
* TRK waits for HLD to open, and HLD for TRK to fall, each sensed at its last driver.
xtab    PSL TAB                AVDD AVSS biafad_ginv4
xhreq   PSL TRK HREQ           AVDD AVSS biafad_gnor2x2
xhldb1  HREQ HLDB              AVDD AVSS biafad_ginv16
xhldb2  HREQ HLDB              AVDD AVSS biafad_ginv16
xhld    HLDB HLD               AVDD AVSS biafad_ginv16
xtreq   TAB HLD TREQ           AVDD AVSS biafad_gnor2x4
xtrkb1  TREQ TRKB              AVDD AVSS biafad_ginv16
xtrkb2  TREQ TRKB              AVDD AVSS biafad_ginv16
xtrk    TRKB TRK               AVDD AVSS biafad_ginv16

* ----------------------------------------------------------------------------
* Enables for the power-down switches
* ----------------------------------------------------------------------------
xen1    EN ENI1                AVDD AVSS biafad_ginv4
xena    ENI1 ENA               AVDD AVSS biafad_ginv16
xen2    ENI1 ENI2              AVDD AVSS biafad_ginv4
xenab   ENI2 ENAB              AVDD AVSS biafad_ginv16

.ends biafad_clkgen
