* seq_frame.spice: the phase frame of every sickle-zero transistor bench.
*
* A fragment that a bench .includes at its top level. It holds the 16 MHz
* clock, rst_n, the mode, tsel and gsel pins, and the sequencer's RTL
* (rtl/sickle_seq.sv in its wrapper rtl/sickle_seq_cosim.sv, compiled by
* `make rtl` into build/rtl/sickle_seq_cosim.vvp) running in Icarus inside
* ngspice through d_cosim, with adc_bridges in and dac_bridges out.
*
* Analog nodes it drives (0 to {vdd}):
*   clk              16 MHz, 62.5 ns, 50 % duty, 50 ps edges; held high
*                    after .param tclk_hold (default: never)
*   rst_n            low from t = 0, rises at .param trst (850 ns)
*   mode1 mode0      mode[1:0] from .param mode (0..3), then up to three
*                    scheduled changes (below)
*   tsel1 tsel0      tsel[1:0] from .param tsel (0..3), likewise
*   gsel1 gsel0      gsel[1:0] from .param g, the gain (4, 2 or 1: codes
*                    00, 01, 10), then up to three scheduled changes of the
*                    code (gsel_t1..3, gsel_v1..3, as mode's)
*   az aze amp smp   phases (S4, S3, S5, sampler)
*   fol te1 te2 te3  follower mode and the test-bus gates (mode, tsel)
*   pd               power-down (mode 11)
*   azg1..3 rfg1..3  S1 and S2 of the three gain groups (gsel, mode)
*
* Timing: clk's 50 % crossings rise at k x 62.5 ns (k >= 1). rst_n releases
* at 850 ns; the RTL's two-flop synchroniser lets count 0 of the first frame
* begin at the rising edge at t = 1 us exactly, and frame n spans 1 + n us to
* 2 + n us. Until then az = aze = 1, amp = smp = 0 (held auto-zero). In frame
* n, with t0 = 1 + n us (each edge is the start of a ramp of {tedge}):
*   aze falls t0 + 406.25 ns    az  falls t0 + 437.5 ns   (both rise at t0)
*   amp rises t0 + 500 ns       smp falls t0 + 906.25 ns  amp falls t0 + 937.5 ns
*   (smp rises with amp)
* Each phase edge starts 1 ps (bridge + d_cosim delays) after clk crosses
* {vdd}/2, then ramps linearly over {tedge}.
*
* A later release, trst = 850 ns + n x 1 us (the startup bench), moves the
* frames n us later. Parameters: tedge (the bench sets it: 200p, also 100p
* and 1n), tclk_hold, trst, vdd (from
* the corner header), mode and tsel (default 0 here; a bench overrides them
* with its own .param line AFTER this .include: in ngspice the last .param
* of a name wins everywhere in the deck).
*
* Scheduled pin changes (the mode benches): at mode_t1 the mode pins take
* mode_v1, at mode_t2 mode_v2, at mode_t3 mode_v3, each over 50 ps (times
* rising); tsel_t1..3 and tsel_v1..3 likewise for tsel. The defaults put the
* changes at 1, 2 and 3 s, past the end of any run, so a bench that sets
* none holds .param mode and tsel from t = 0 as before. The pins pass the
* RTL's synchronisers: set a change on a falling clk edge (k x 62.5 ns +
* 31.25 ns), away from the rising edges that sample it. A mode change in
* mid-frame (count 8, as benches/modes.sp sets it) acts at the next frame
* boundary.
*
* The d_cosim model names $ROOT/build/rtl/sickle_seq_cosim.vvp; signoff
* copies that image into each run folder and points sim_args at the copy.
*
* Inclusion, in a bench (after the corner header or in a signoff deck):
*   .include benches/seq_frame.spice   (plain ngspice, from the root)
*   .param tedge=200p

* Matrix solver: KLU, built into ngspice 45, for every transient bench that
* includes this frame. Against ngspice's default sparse solver it gave the
* same rows to within 0.2 uV (offset, gain, settling, PSRR, modes, follower,
* azhold, start-up, power-down; tt, 2026-12-26, notes/failures.md entry 41)
* and ran 10 to 25 % faster. The AC benches keep the default solver (the
* loop bench's phase margin moved 0.2 deg under KLU).
.options klu

.param mode=0
.param tsel=0
.param g=4

* 16 MHz clock: rises 62.5 ns - 25 ps to 62.5 ns + 25 ps, so the 50 %
* crossings fall on k x 62.5 ns; high 31.25 ns between 50 % points.
Vseq_clkp seq_clkp 0 PULSE(0 {vdd} 62.475n 50p 50p 31.2n 62.5n)
* After tclk_hold the clock is held high: the counter, and so every phase,
* freezes. The settle bench sets tclk_hold inside a high half-period (e.g.
* 3.51 us), so the hold adds no edge; by default it never comes.
.param tclk_hold=1
Bseq_clk clk 0 V = time < tclk_hold ? V(seq_clkp) : vdd

* Reset: low from t = 0 (a real falling edge at the RTL's first event),
* released at trst, by default 850 ns, between the rising edges at 812.5
* and 875 ns.
.param trst=850n
Vseq_rst rst_n 0 PWL(0 0 {trst-25p} 0 {trst+25p} {vdd})

* Mode and test-select pins, one bit each, with their scheduled changes.
.param mode_t1=1 mode_v1=0 mode_t2=2 mode_v2=0 mode_t3=3 mode_v3=0
.param tsel_t1=1 tsel_v1=0 tsel_t2=2 tsel_v2=0 tsel_t3=3 tsel_v3=0
* gsel's code from the gain: 4 -> 00, 2 -> 01, 1 -> 10
.param gsel={(g > 1.5 && g < 3) ? 1 : (g < 1.5 ? 2 : 0)}
.param gsel_t1=1 gsel_v1=0 gsel_t2=2 gsel_v2=0 gsel_t3=3 gsel_v3=0
Vseq_mode1 mode1 0 PWL(0 {vdd*floor(mode/2)}
+ {mode_t1} {vdd*floor(mode/2)} {mode_t1+50p} {vdd*floor(mode_v1/2)}
+ {mode_t2} {vdd*floor(mode_v1/2)} {mode_t2+50p} {vdd*floor(mode_v2/2)}
+ {mode_t3} {vdd*floor(mode_v2/2)} {mode_t3+50p} {vdd*floor(mode_v3/2)})
Vseq_mode0 mode0 0 PWL(0 {vdd*(mode-2*floor(mode/2))}
+ {mode_t1} {vdd*(mode-2*floor(mode/2))} {mode_t1+50p} {vdd*(mode_v1-2*floor(mode_v1/2))}
+ {mode_t2} {vdd*(mode_v1-2*floor(mode_v1/2))} {mode_t2+50p} {vdd*(mode_v2-2*floor(mode_v2/2))}
+ {mode_t3} {vdd*(mode_v2-2*floor(mode_v2/2))} {mode_t3+50p} {vdd*(mode_v3-2*floor(mode_v3/2))})
Vseq_tsel1 tsel1 0 PWL(0 {vdd*floor(tsel/2)}
+ {tsel_t1} {vdd*floor(tsel/2)} {tsel_t1+50p} {vdd*floor(tsel_v1/2)}
+ {tsel_t2} {vdd*floor(tsel_v1/2)} {tsel_t2+50p} {vdd*floor(tsel_v2/2)}
+ {tsel_t3} {vdd*floor(tsel_v2/2)} {tsel_t3+50p} {vdd*floor(tsel_v3/2)})
Vseq_gsel1 gsel1 0 PWL(0 {vdd*floor(gsel/2)}
+ {gsel_t1} {vdd*floor(gsel/2)} {gsel_t1+50p} {vdd*floor(gsel_v1/2)}
+ {gsel_t2} {vdd*floor(gsel_v1/2)} {gsel_t2+50p} {vdd*floor(gsel_v2/2)}
+ {gsel_t3} {vdd*floor(gsel_v2/2)} {gsel_t3+50p} {vdd*floor(gsel_v3/2)})
Vseq_gsel0 gsel0 0 PWL(0 {vdd*(gsel-2*floor(gsel/2))}
+ {gsel_t1} {vdd*(gsel-2*floor(gsel/2))} {gsel_t1+50p} {vdd*(gsel_v1-2*floor(gsel_v1/2))}
+ {gsel_t2} {vdd*(gsel_v1-2*floor(gsel_v1/2))} {gsel_t2+50p} {vdd*(gsel_v2-2*floor(gsel_v2/2))}
+ {gsel_t3} {vdd*(gsel_v2-2*floor(gsel_v2/2))} {gsel_t3+50p} {vdd*(gsel_v3-2*floor(gsel_v3/2))})
Vseq_tsel0 tsel0 0 PWL(0 {vdd*(tsel-2*floor(tsel/2))}
+ {tsel_t1} {vdd*(tsel-2*floor(tsel/2))} {tsel_t1+50p} {vdd*(tsel_v1-2*floor(tsel_v1/2))}
+ {tsel_t2} {vdd*(tsel_v1-2*floor(tsel_v1/2))} {tsel_t2+50p} {vdd*(tsel_v2-2*floor(tsel_v2/2))}
+ {tsel_t3} {vdd*(tsel_v2-2*floor(tsel_v2/2))} {tsel_t3+50p} {vdd*(tsel_v3-2*floor(tsel_v3/2))})

* Analog to digital, threshold at {vdd}/2.
Aseq_in [clk rst_n mode1 mode0 tsel1 tsel0 gsel1 gsel0]
+ [seq_d_clk seq_d_rst_n seq_d_mode1 seq_d_mode0 seq_d_tsel1 seq_d_tsel0
+ seq_d_gsel1 seq_d_gsel0] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.5p fall_delay=0.5p

* The sequencer, through its d_cosim wrapper rtl/sickle_seq_cosim.sv:
* din = {clk, rst_n, mode[1:0], tsel[1:0], gsel[1:0]}, dout = {~az, ~aze,
* amp, smp, fol, te[3:1], pd, ~azg[3:1], rfg[3:1]}, MSB first. d_cosim
* starts its outputs at 0, so az, aze and azg leave inverted and are
* inverted back (~) at the bridge: the phases sit in the reset state (az =
* aze = azg = 1) from the DC operating point on.
Aseq [seq_d_clk seq_d_rst_n seq_d_mode1 seq_d_mode0 seq_d_tsel1 seq_d_tsel0
+ seq_d_gsel1 seq_d_gsel0]
+ [seq_d_azb seq_d_azeb seq_d_amp seq_d_smp seq_d_fol seq_d_te3 seq_d_te2 seq_d_te1
+ seq_d_pd seq_d_azg3b seq_d_azg2b seq_d_azg1b seq_d_rfg3 seq_d_rfg2 seq_d_rfg1]
+ seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=0.5p
+ sim_args=["$ROOT/build/rtl/sickle_seq_cosim.vvp"]

* Digital to analog, 0 and {vdd}, linear ramps of {tedge}.
Aseq_out [~seq_d_azb ~seq_d_azeb seq_d_amp seq_d_smp seq_d_fol seq_d_te1 seq_d_te2 seq_d_te3
+ seq_d_pd ~seq_d_azg1b ~seq_d_azg2b ~seq_d_azg3b seq_d_rfg1 seq_d_rfg2 seq_d_rfg3]
+ [az aze amp smp fol te1 te2 te3 pd azg1 azg2 azg3 rfg1 rfg2 rfg3] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={tedge} t_fall={tedge}
