.subckt korrmac_bias vdd vss iref vbp vbpc vbnc vbn

* reference diode and its two mirrors
xirefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ L = 2 for matching of the 10 uA copies
xpullvbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls 10 uA through the tail diode
xpullvbpc vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls 10 uA through the vbpc stack

* tail unit as a diode, and two copies that feed the nmos legs
xtailunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one tail unit, so the tail is an exact 4:1 copy
xfeedvbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one tail unit of current for the vbnc diode
xfeedvbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one tail unit into the sink reference

* pmos cascode bias: a replica cascode under a narrow triode device whose gate is also on vbpc.
* The triode drop follows the mirror's Vdsat over temperature, which a resistor does not.
xcascptop cascp_source vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ narrow triode device, its drop follows the mirror Vdsat
xcascprep1 vbpc vbpc cascp_source vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ same device and current density as the pmos cascodes
xcascprep2 vbpc vbpc cascp_source vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58

* nmos cascode bias
xvbncdiode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ narrow diode puts the sink drains 0.09 V above Vdsat

* sink reference: one sink unit under a replica cascode, so its drain sits where the sinks' do
xcascnrep1 vbn vbnc sink_drain vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the nmos cascodes
xcascnrep2 vbn vbnc sink_drain vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsinkunit sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one sink unit, so each sink of three units carries three tail units

.ends korrmac_bias
