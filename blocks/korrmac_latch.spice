.subckt korrmac_latch vdd vss inp inn clk q qb

* input pair
xin_p dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wl = 10 um2 for 2.4 mV sigma of the pair
xin_n dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xin_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak tail keeps the pair near weak inversion, less gate charge

* Each input gets a clocked dummy of the pair's device with source and drain on clk. On the
* rising strobe it gives back about the gate charge that the pair draws before the decision,
* so the common-mode kick does not turn into an offset through the unequal source impedances.
xcomp_p clk inp clk vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ w nulls the trip shift at tt and ss_n40C_1v62
xcomp_n clk inn clk vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same as xcomp_p

* regenerative pair
xcross_np setb resetb dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.05 mV/mV at the input, l above minimum for matching
xcross_nn resetb setb dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xcross_np
xcross_pp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.01 mV/mV at the input
xcross_pn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xcross_pp

* precharge of all four nodes
xpre_sp setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the precharge has microseconds
xpre_sn resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xpre_sp
xpre_dp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the last decision from dp
xpre_dn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xpre_dp

* The set-reset latch loads setb and resetb with a capacitance that depends on its state,
* which gave 12 mV of hysteresis. Two inverters on each side keep the load the same at
* every strobe.
xbuf1_ps s1 setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on setb
xbuf1_ns s1 setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xbuf2_ps sb2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nand input
xbuf2_ns sb2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xbuf1_pr r1 resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xbuf1_ps
xbuf1_nr r1 resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xbuf1_ns
xbuf2_pr rb2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xbuf2_ps
xbuf2_nr rb2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xbuf2_ns

* set-reset latch, q = nand(sb2, qb), qb = nand(rb2, q)
xsr_pa_q q sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2_1 sizes, drives one buffer input
xsr_pb_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2_1 sizes
xsr_na_q q sb2 sq vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand2_1 sizes
xsr_nb_q sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand2_1 sizes
xsr_pa_qb qb rb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsr_pa_q
xsr_pb_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsr_pb_q
xsr_na_qb qb rb2 sqb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xsr_na_q
xsr_nb_qb sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xsr_nb_q

* estimated wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwdp dp vss 2f
cwdn dn vss 2f
cwsetb setb vss 2f
cwresetb resetb vss 2f
cwclk clk vss 5f

.ends korrmac_latch
