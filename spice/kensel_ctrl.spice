* Kensel control: clock buffer, input flip-flops, enables and column select

* Input buffer and master latch, open while CK is low
.subckt kensel_ctrl_master D CK CKB MASTER_N VDD VSS
* input buffer, minimum size: delays D by about the clock buffer, for hold
XMN_BUFFER1 D_N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_BUFFER1 D_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.18 ad=0.18 as=0.18 pd=1.84 ps=1.84
XMN_BUFFER2 D_DELAYED D_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_BUFFER2 D_DELAYED D_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.18 ad=0.18 as=0.18 pd=1.84 ps=1.84
* master, minimum pass gate and keeper
XMN_MASTER_PASS MASTER CKB D_DELAYED VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_MASTER_PASS MASTER CK D_DELAYED VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_MASTER_HOLD1 MASTER_HOLD_P MASTER_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMP_MASTER_HOLD2 MASTER CKB MASTER_HOLD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMN_MASTER_HOLD2 MASTER CK MASTER_HOLD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMN_MASTER_HOLD1 MASTER_HOLD_N MASTER_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMN_MASTER MASTER_N MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ writes the slave and its output driver gate
XMP_MASTER MASTER_N MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends kensel_ctrl_master

* Slave latch, open while CK is high; SLAVE is the inverse of SLAVE_N
.subckt kensel_ctrl_slave MASTER_N CK CKB SLAVE_N SLAVE VDD VSS
XMN_SLAVE_PASS SLAVE_N CK MASTER_N VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ sets SLAVE_N by 0.2 ns after CK
XMP_SLAVE_PASS SLAVE_N CKB MASTER_N VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.19 as=0.19 pd=1.86 ps=1.86
* keeper, minimum size
XMN_KEEP SLAVE SLAVE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_KEEP SLAVE SLAVE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_SLAVE_HOLD1 SLAVE_HOLD_P SLAVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.04 as=0.12 pd=0.63 ps=1.42
XMP_SLAVE_HOLD2 SLAVE_N CK SLAVE_HOLD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMN_SLAVE_HOLD2 SLAVE_N CKB SLAVE_HOLD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.04 pd=1.42 ps=0.63
XMN_SLAVE_HOLD1 SLAVE_HOLD_N SLAVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.04 as=0.12 pd=0.63 ps=1.42
.ends kensel_ctrl_slave

* Positive-edge flip-flop; QN is the slave storage node
.subckt kensel_ctrl_dff D CK CKB Q QN VDD VSS
XMASTER D CK CKB MASTER_N VDD VSS kensel_ctrl_master
XSLAVE MASTER_N CK CKB QN KEEP VDD VSS kensel_ctrl_slave
XMN_OUT Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 60 fF of data gates and wire settled within 0.8 ns at ss
XMP_OUT Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kensel_ctrl_dff

* Flip-flop with Q and QB switching together: the master writes both slave nodes
.subckt kensel_ctrl_dff_dual D CK CKB Q QB VDD VSS
XMASTER D CK CKB MASTER_N VDD VSS kensel_ctrl_master
XSLAVE MASTER_N CK CKB SLAVE_N SLAVE VDD VSS kensel_ctrl_slave
* copy of the master output into the second slave node
XMN_MASTER_COPY MASTER_COPY MASTER_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP_MASTER_COPY MASTER_COPY MASTER_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN_SLAVE_COPY_PASS SLAVE CK MASTER_COPY VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP_SLAVE_COPY_PASS SLAVE CKB MASTER_COPY VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.19 as=0.19 pd=1.86 ps=1.86
* output drivers
XMN_OUT Q SLAVE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four select gates and 5 fF of wire
XMP_OUT Q SLAVE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_OUT_N QB SLAVE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Q
XMP_OUT_N QB SLAVE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kensel_ctrl_dff_dual

* Delay stage: its own gate area is the next stage's load, with no capacitor added
.subckt kensel_ctrl_delay A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_ctrl_delay

* Long-channel delay stage: its delay spreads less over corners than a short one,
* which keeps WWLEN well after VVSS at ff without pushing it late at ss
.subckt kensel_ctrl_delay_long A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.45 ns at ss into the next stage
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_ctrl_delay_long

* Read tap stage: at l=0.65 a read's row enable trails the decoded address by 0.18 ns at
* ff, 1.98 V, -40 C, where the chain runs fastest against the flip-flops, and by 0.47 ns at ss
.subckt kensel_ctrl_delay_read A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_ctrl_delay_read

* Two-input NAND, minimum size
.subckt kensel_ctrl_nand2 A B Y VDD VSS
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.09 pd=2.26 ps=1.05
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.09 as=0.24 pd=1.05 ps=2.26
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kensel_ctrl_nand2

* Select of one word position: CS = BIT1 and BIT0, WSEL = CS and WEN
.subckt kensel_ctrl_select BIT1 BIT0 WEN CS WSEL VDD VSS
XCS_N BIT1 BIT0 CS_N VDD VSS kensel_ctrl_nand2
XMN_CS CS CS_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four mux gates, one NAND and 10 fF of wire
XMP_CS CS CS_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
* WEN last, next to the output
XMN_WSEL_WEN WSEL_N WEN WSEL_STACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21 $ drives the WSEL driver, 10 fF
XMN_WSEL_CS WSEL_STACK CS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
XMP_WSEL_WEN WSEL_N WEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_WSEL_CS WSEL_N CS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_WSEL WSEL WSEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 70 fF of column drivers and wire
XMP_WSEL WSEL WSEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the rise times VVSS
.ends kensel_ctrl_select

.subckt kensel_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 CS0 CS1 CS2 CS3 WSEL0 WSEL1 WSEL2 WSEL3 WLEN WWLEN PREB RLAT RLATB RDEN RDONE VDD VSS

* clock buffer; CKB leads CK by a stage
XMN_CKB CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 12 flip-flops and wire, 45 fF
XMP_CKB CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_CK_PRE CK_PRE CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the CK driver, 15 fF
XMP_CK_PRE CK_PRE CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_CK CK CK_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 12 flip-flops, the delay chain and wire, 45 fF
XMP_CK CK CK_PRE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
CWIRE_CKB CKB VSS 12f
CWIRE_CK CK VSS 12f

* input flip-flops
XFLOP_CE CE CK CKB CE_REG CE_REG_N VDD VSS kensel_ctrl_dff
XFLOP_WE WE CK CKB WE_REG WE_REG_N VDD VSS kensel_ctrl_dff
XFLOP_A2 A2 CK CKB AQ2 A2_REG_N VDD VSS kensel_ctrl_dff
XFLOP_A3 A3 CK CKB AQ3 A3_REG_N VDD VSS kensel_ctrl_dff
XFLOP_A4 A4 CK CKB AQ4 A4_REG_N VDD VSS kensel_ctrl_dff
XFLOP_A5 A5 CK CKB AQ5 A5_REG_N VDD VSS kensel_ctrl_dff
XFLOP_D0 D0 CK CKB DQ0 D0_REG_N VDD VSS kensel_ctrl_dff
XFLOP_D1 D1 CK CKB DQ1 D1_REG_N VDD VSS kensel_ctrl_dff
XFLOP_D2 D2 CK CKB DQ2 D2_REG_N VDD VSS kensel_ctrl_dff
XFLOP_D3 D3 CK CKB DQ3 D3_REG_N VDD VSS kensel_ctrl_dff
XFLOP_A0 A0 CK CKB A0_REG A0_REG_N VDD VSS kensel_ctrl_dff_dual
XFLOP_A1 A1 CK CKB A1_REG A1_REG_N VDD VSS kensel_ctrl_dff_dual
CWIRE_CE_REG CE_REG VSS 5f
CWIRE_WE_REG WE_REG VSS 5f
CWIRE_A0_REG A0_REG VSS 5f
CWIRE_A0_REG_N A0_REG_N VSS 5f
CWIRE_A1_REG A1_REG VSS 5f
CWIRE_A1_REG_N A1_REG_N VSS 5f

* write and read flags
XWRITE_N CE_REG WE_REG WRITE_N VDD VSS kensel_ctrl_nand2
XMN_WRITE WRITE WRITE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ two gates
XMP_WRITE WRITE WRITE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
XREAD_N CE_REG WE_REG_N RDEN_N VDD VSS kensel_ctrl_nand2
XMN_RDEN RDEN RDEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the WLEN and RLAT gates and 10 fF of wire
XMP_RDEN RDEN RDEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay chain from CK: CLOCK_DELAYED after 4 stages, WLEN_TAP after 6, WWLEN_TAP after 8;
* READ_TAP is a fourth stage of its own, placed by the row decoder's lead
XDELAY1 CK DELAY1 VDD VSS kensel_ctrl_delay
XDELAY2 DELAY1 DELAY2 VDD VSS kensel_ctrl_delay
XDELAY3 DELAY2 DELAY3 VDD VSS kensel_ctrl_delay
XDELAY4 DELAY3 CLOCK_DELAYED VDD VSS kensel_ctrl_delay
XDELAY_READ DELAY3 READ_TAP VDD VSS kensel_ctrl_delay_read
XDELAY5 CLOCK_DELAYED DELAY5 VDD VSS kensel_ctrl_delay
XDELAY6 DELAY5 WLEN_TAP VDD VSS kensel_ctrl_delay
XDELAY7 WLEN_TAP DELAY7 VDD VSS kensel_ctrl_delay_long
XDELAY8 DELAY7 WWLEN_TAP VDD VSS kensel_ctrl_delay_long

* Write window. WSEL rises only once the registered address and data have settled, and
* falls well after the falling edge, so VVSS moves in the written columns alone and holds
* until their WWL and WWLB are down.
XWEN_N WRITE CLOCK_DELAYED WEN_N VDD VSS kensel_ctrl_nand2
XMN_WEN WEN WEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four WSEL gates and 10 fF of wire
XMP_WEN WEN WEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column select
XSELECT0 A1_REG_N A0_REG_N WEN CS0 WSEL0 VDD VSS kensel_ctrl_select
XSELECT1 A1_REG_N A0_REG WEN CS1 WSEL1 VDD VSS kensel_ctrl_select
XSELECT2 A1_REG A0_REG_N WEN CS2 WSEL2 VDD VSS kensel_ctrl_select
XSELECT3 A1_REG A0_REG WEN CS3 WSEL3 VDD VSS kensel_ctrl_select

* WLEN: CLK and (RDEN and READ_TAP or WRITE and WLEN_TAP); CLK straight from the pin, so that
* WLEN falls with it. A read needs no settled VVSS, so its word line starts two stages earlier.
XMN_WLEN_READ_TAP WLEN_N READ_TAP WLEN_READ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.16 pd=3.58 ps=1.71 $ three in series drive the WLEN driver, 15 fF
XMN_WLEN_READ WLEN_READ RDEN WLEN_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.16 as=0.16 pd=1.71 ps=1.71
XMN_WLEN_TAP WLEN_N WLEN_TAP WLEN_WRITE VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.16 pd=3.58 ps=1.71
XMN_WLEN_WRITE WLEN_WRITE WRITE WLEN_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.16 as=0.16 pd=1.71 ps=1.71
XMN_WLEN_CLK WLEN_STACK CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.32 as=0.44 pd=3.42 ps=3.58
XMP_WLEN_CLK WLEN_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WLEN falls 0.25 ns after CLK at ss
* the taps and flags only turn WLEN off after CLK has, so minimum
XMP_WLEN_READ_TAP WLEN_N READ_TAP WLEN_PULL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_WLEN_READ WLEN_N RDEN WLEN_PULL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_WLEN_TAP WLEN_PULL WLEN_TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_WLEN_WRITE WLEN_PULL WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_WLEN WLEN WLEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 80 fF
XMP_WLEN WLEN WLEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58

* WWLEN: CLK and WWLEN_TAP and WRITE, so that its load toggles in writes only
XMN_WWLEN_TAP WWLEN_N WWLEN_TAP WWLEN_STACK1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.11 pd=2.58 ps=1.21 $ three in series drive the WWLEN driver, 10 fF
XMN_WWLEN_CLK WWLEN_STACK1 CLK WWLEN_STACK0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.11 as=0.11 pd=1.21 ps=1.21
XMN_WWLEN_WRITE WWLEN_STACK0 WRITE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.11 as=0.29 pd=1.21 ps=2.58
XMP_WWLEN_TAP WWLEN_N WWLEN_TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP_WWLEN_CLK WWLEN_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WWLEN falls 0.25 ns after CLK at ss
XMP_WWLEN_WRITE WWLEN_N WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMN_WWLEN WWLEN WWLEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ drives 75 fF
XMP_WWLEN WWLEN WWLEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RLAT: RDEN and (RDONE and WLEN, or CKB and WLEN_DELAY). RDONE, the replica's sense output,
* arrives last. The second term is the backup for a row whose WL never rises: it opens the
* latch at the falling edge and closes it when WLEN_DELAY falls, about as PREB falls (0.32 ns
* after it at ss), so SO must turn before Q can move.
* RLATB opens the read muxes' latch pfets a gate ahead of RLAT.
XMN_RLAT_DONE RLATB RDONE RLAT_STACK1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21 $ drives RLATB, 30 fF
XMN_RLAT_WLEN RLAT_STACK1 WLEN RLAT_STACK0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.21 pd=2.21 ps=2.21
XMN_RLAT_CLOCK RLATB CKB RLAT_BACKUP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21 $ as the RDONE branch
XMN_RLAT_DELAY RLAT_BACKUP WLEN_DELAY RLAT_STACK0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.21 pd=2.21 ps=2.21
XMN_RLAT_READ RLAT_STACK0 RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
XMP_RLAT_READ RLATB RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ closes the latch outside reads
XMP_RLAT_DONE RLAT_PULL RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ closes the latch after a read, not timed
XMP_RLAT_WLEN RLAT_PULL WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP_RLAT_CLOCK RLATB CKB RLAT_PULL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP_RLAT_DELAY RLATB WLEN_DELAY RLAT_PULL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN_RLAT RLAT RLATB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives 30 fF
XMP_RLAT RLAT RLATB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62

* PREB: CLK or WLEN delayed by four stages, so that it falls after every word line
XMN_WLEN_DELAY1 WLEN_DELAY1 WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, for delay
XMP_WLEN_DELAY1 WLEN_DELAY1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN_WLEN_DELAY2 WLEN_DELAY WLEN_DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, for delay
XMP_WLEN_DELAY2 WLEN_DELAY WLEN_DELAY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN_WLEN_DELAY3 WLEN_DELAY3 WLEN_DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, for delay
XMP_WLEN_DELAY3 WLEN_DELAY3 WLEN_DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN_WLEN_DELAY4 PRECHARGE_DELAY WLEN_DELAY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, for delay
XMP_WLEN_DELAY4 PRECHARGE_DELAY WLEN_DELAY3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP_PREB_CLK PREB_N CLK PREB_STACK VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.13 pd=3.1 ps=1.47 $ slow rise of PREB_N is the late fall of PREB
XMP_PREB_WLEN PREB_STACK PRECHARGE_DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.13 as=0.37 pd=1.47 ps=3.1
XMN_PREB_CLK PREB_N CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PREB rises 0.3 ns after CLK at ss
XMN_PREB_WLEN PREB_N PRECHARGE_DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_PREB PREB PREB_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives 50 fF
XMP_PREB PREB PREB_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends kensel_ctrl
