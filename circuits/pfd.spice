* Phase-frequency detector

.subckt pfd vdd vss ref fdiv rst up upb dn dnb pflag

* matched input buffers
Xbufr vdd vss ref rclk pfd_buffer
Xbuff vdd vss fdiv vclk pfd_buffer

* detector flops
Xflopu vdd vss rclk rstc qu pfd_flop
Xflopd vdd vss vclk rstc qd pfd_flop

* reset path
Xrand vdd vss qu qd nrst pfd_nand2
Xrd1 vdd vss nrst rd1 pfd_delay
Xrd2 vdd vss rd1 rd2 pfd_delay
Xrinv vdd vss rst rstb pfd_inv
Xrnand vdd vss rd2 rstb rstc pfd_nand2
Cwr rstc vss 5f $ estimated wire load, reset crosses the block

* up outputs
Xua vdd vss qu ua pfd_inv
Xub vdd vss ua up pfd_inv
Xut vdd vss qu ut pfd_pass
Xuc vdd vss ut upb pfd_drive
Cwu up vss 5f $ estimated wire load, to pump
Cwub upb vss 5f $ estimated wire load, to pump

* down outputs
* dnb has the upb driver, so that qd is loaded like qu
Xda vdd vss qd da pfd_predrive
Xdb vdd vss da dn pfd_drive
Xdt vdd vss qd dt pfd_pass
Xdc vdd vss dt dnb pfd_drive
Cwd dn vss 5f $ estimated wire load, to pump
Cwdb dnb vss 5f $ estimated wire load, to pump

* window flops
Xwor vdd vss qu qd wnor pfd_nor2
Xwori vdd vss wnor wd pfd_inv
Xwr vdd vss rclk rwin pfd_window
Xwf vdd vss vclk vwin pfd_window
Xwflopr vdd vss rwin wd wr pfd_dff
Xwflopf vdd vss vwin wd wf pfd_dff
Xpnor vdd vss wr wf pnor pfd_nor2
Xpinv vdd vss pnor pflag pfd_inv

.ends pfd

.subckt pfd_inv vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage size
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for balance
.ends pfd_inv

.subckt pfd_drive vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives four W 20 up switch gates
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x n for balance
.ends pfd_drive

.subckt pfd_predrive vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage size
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2x n, brings the dn pulse near the upb pulse
.ends pfd_predrive

.subckt pfd_pass vdd vss in out
XMN in vdd out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches one inverter delay
XMP in vss out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches one inverter delay
.ends pfd_pass

.subckt pfd_buffer vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed input stage
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed input stage
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to flop and window
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n for balance
Cwb out vss 5f $ estimated wire load, clock across the block
.ends pfd_buffer

.subckt pfd_delay vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the reset pulse
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the reset pulse
Cw out vss 2f $ estimated wire load, local net
.ends pfd_delay

.subckt pfd_slow vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.45 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
Cw out vss 2f $ estimated wire load, local net
.ends pfd_slow

.subckt pfd_nand2 vdd vss a b out
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for series stack
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for series stack
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
.ends pfd_nand2

.subckt pfd_nor2 vdd vss a b out
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down
XMPA out a mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for series stack
XMPB mid b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for series stack
.ends pfd_nor2

.subckt pfd_flop vdd vss clk rst q
* precharge stage, latched low by reset
XMXP1 xp rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack
XMXP2 x clk xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack
XMXP3 x xb xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack
XMXN1 x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset pull-down
XMXN2 x clk xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper stack
XMXN3 xn xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper stack
XMBN xb x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback only
XMBP xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback only
* evaluate stage
XMYN1 y x yn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack
XMYN2 yn clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack
XMYN3 yn q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper
XMYP1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset pull-up
XMYP2 y clk yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper stack
XMYP3 yp q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper stack
XMQN q y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives reset, window and outputs
XMQP q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for balance
Cwq q vss 2f $ estimated wire load, local net
.ends pfd_flop

.subckt pfd_window vdd vss in out
Xw1 vdd vss in w1 pfd_slow
Xw2 vdd vss w1 w2 pfd_slow
Xw3 vdd vss w2 w3 pfd_slow
Xw4 vdd vss w3 w4 pfd_slow
Xw5 vdd vss w4 w5 pfd_slow
Xw6 vdd vss w5 out pfd_slow
.ends pfd_window

.subckt pfd_dff vdd vss clk d q
* local clocks
XMC1N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMC1P ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMC2N cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMC2P cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
* master, open while clk is low
XMT1N d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMT1P d cki m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMM1N m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMM1P m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMM2N mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
XMM2P mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
XMT2N mf cki m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMT2P mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
* slave, open while clk is high
XMT3N m2 cki s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMT3P m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMS1N q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMS1P q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMS2N sf q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
XMS2P sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
XMT4N sf ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
XMT4P sf cki s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min pass gate
.ends pfd_dff

