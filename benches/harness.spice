* harness: what the MCU puts around the Gull-Tail macro in every bench. Not part of the IP.
*
* mcu_ibias: the MCU's 1 uA bias reference. Its reference current is outside the IP (an accurate
* on-chip reference of the MCU, modelled as an ideal 1 uA); it reaches IBIAS through a kit-device
* PMOS cascode mirror, so the pin sees a real source: finite output resistance, capacitance and
* headroom, and it sits at its supply less a Vdsat when gt_bias blocks it in power-down.
* Ports: vsup (the MCU's supply), out (to IBIAS)
.subckt mcu_ibias vsup out
Iref g 0 1u
Iref2 gc 0 1u
XP1 s1 g vsup vsup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1C g gc s1 vsup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 s2 g vsup vsup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2C out gc s2 vsup sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode bias: a diode of quarter width, ~0.25 V above the mirror gate
XPB gc gc vsup vsup sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mcu_ibias
