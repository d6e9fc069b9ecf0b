* gt_bst: boost of the INN-OUT high-pass corner
* Drives the gates of the boost element (gt_chan XPRX, a gt_prx). Each half has a translinear loop
* of lvt devices referred to its own reference (ref, the channel's copy of VREF, for gxa; OUT for
* gxb): follower F up, diodes
* D1 and D2 down, so Vsg_E + Vsg_F = Vsg_D1 + Vsg_D2 and the element passes I_E ~ I_D^2 / I_F
* (~30 pA a device at tt, R_boost Cf ~1 ms). bst falling: x, the sinks' gate, ramps down at I_s/Cx,
* I_D falls as exp(-t/T_x) and the conductance as exp(-2t/T_x): T_f = T_x/2 ~0.7 ms. Once I_D is
* ~1/20 of its start (det), act falls: the gates are tied to VDD (element off), every current
* stops and x is precharged to VDD for the next turn-on. pd = 1: the same, with ib blocked.
* Ports: ib a sink (gt_bias ib_bstn, ~23 nA), ref and out the halves' references (gates only),
* bst and pd 1.8 V logic, gxa and gxb to the element
.subckt gt_bst vdd vss ib ref out bst pd gxa gxb
* ---- control: act = not(pd or (bstb and dd)), dd = det buffered: set by bst, held through the fade
* while det is low
XIV1 bstb bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2 bstb bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO1 a1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO2 act bstb a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO3 act dd a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO4 act pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO5 act bstb a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAO6 a2 dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3 actb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4 actb act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- bias: ib into 20 units 1/4 (~1.15 nA a unit at tt) while act; nb to vdd otherwise
XPB nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI ib actb nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN nb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ib steered, never cut: a like diode takes it while not act, so gt_bias's output (whose cascode
* and mirror share one gate line with both OTAs' bias) does not jump when act changes
XSD ib act nbd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBD nbd nbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- translinear loops, lvt: I_F two units (F carries I_F - I_D), F 0.42/2 (narrow: its gate is on
* ref), D1 and D2 four 1/2 in parallel, the sink one unit (I_D0 ~1.15 nA): I_E ~ (0.5 x 0.21 / 4)
* I_D^2 / (I_F - I_D); F and D1 in one well on s, D2 in its own on t: no body effect
* INN half: reference ref (rr, never VREF: the swing of s_A under F's gate would kick VREF)
XTA sa nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFA vss ref sa sa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1A ta ta sa sa sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2A ha ha ta ta sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA ha x ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT half: reference OUT
XTB sb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB vss out sb sb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1B tb tb sb sb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2B hb hb tb tb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB hb x ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks' source: to vss while act (x sits at VDD otherwise)
XNS ns act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wells: s (F, D1) ~7 x 10 um, t (D2) ~6 x 9 um
XDWSA vss sa sky130_fd_pr__model__parasitic__diode_pd2nw area=70 perim=34
XDWTA vss ta sky130_fd_pr__model__parasitic__diode_pd2nw area=54 perim=30
XDWSB vss sb sky130_fd_pr__model__parasitic__diode_pd2nw area=70 perim=34
XDWTB vss tb sky130_fd_pr__model__parasitic__diode_pd2nw area=54 perim=30
* ---- outputs: each loop through a transmission gate while act; tied to VDD otherwise (element
* off, no current; the loop's nodes kept below the diodes' junctions)
XGNA gxa act ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPA gxa actb ha vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZA gxa act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNB gxb act hb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPB gxb actb hb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZB gxb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- x: the sinks' gate. Precharged to VDD while not act: at bst the sinks take all of I_F at
* once (turn-on in us) and x settles onto the diode (one sink unit at one PMOS unit: I_D0 ~1.15 nA)
XXP x act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX px nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX x bstb px vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXD x x xs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSXD xs bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fade: Cx discharged by I_s, one PMOS unit scaled down by a 20-unit diode against 0.42/48 (three
* 0.42/16 in series: the kit's longest bin is 20 um)
XPS ps nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSD ps ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=20 mult=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 x ps ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 ns1 ps ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS3 ns2 ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cx 2 units (0.4 pF): T_f ~0.7 ms (T_f in proportion), so the fade ends (~4 ms) before gt_seq
* raises READY, 128 edges after BST falls
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2
* ---- end of the fade: one sink unit on x against 0.42/64 from nb (four 0.42/16 in series): det
* rises once I_D falls to ~1/20 of its start (the element under the main element's conductance)
XPD1 pd1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 pd2 nb pd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 pd3 nb pd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 det nb pd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND det x nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDS nd act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* det's inverter, its load one PMOS unit (no crossover current while det rises slowly), and its
* feedback once bst is low: det snaps up
XIV5 dl nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIV6 dl det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB1 fb1 bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB2 det dl fb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV7 dd dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV8 dd dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDU det act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- estimated wire loads: gxa, gxb ~150 um of met1 to the element; x ~50 um
Cw_gxa gxa vss 15f
Cw_gxb gxb vss 15f
Cw_x x vss 5f
.ends gt_bst
