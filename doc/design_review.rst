Design review findings
======================

The plan of the channel was reviewed before any circuit was designed, and again for the bandgap core's start-up. Each finding below has the failing case that showed it, its severity, the fix that went into the design, and the run or test that covers it. A state of "open" means that the covering run exists and misses, or that the part it needs is not built yet; it is then listed in ``signoff/pending``. Figures in the state column of findings 1 to 8 come from ``signoff run signoff/rovelle.toml`` in the clean-clone ``.ci/run`` of commit 2b3aada, and the clean-clone ``.ci/run`` of commit 40848c1 printed the same figures, with the input stage simulated from its extraction wherever a bench holds it (cmrr, psrr, trim, stability, recovery, noise and channel benches) and every other block from its schematic with estimated wire loads; the startup and biquad benches hold no input stage and are schematic. Later findings name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Untrimmed offset sigma of 1.5 mV times the 52 dB gain is 0.6 V, so most CMRR samples would rail and an .ac around a railed point means nothing.
     - high
     - The cmrr and psrr benches trim each sample first and fail one whose OUT_IA is then more than 0.2 V from VREF.
     - ``benches/cmrr.py`` prints each code and trimmed output; row ``cmrr_planted_offset`` trims a part with +3 mV planted on the electrode bias.
     - met (94.7 dB worst of ten samples at tt; the planted part reads 110.1 dB)
   * - 2
     - Sign-only search with (code - 16) steps leaves up to a whole step, and +6.3 mV is out of range.
     - high
     - Steered DAC with (code - 15.5) steps; after five decisions the final code and its neighbour across zero are read and the smaller kept.
     - ``tests/test_trim.py`` (offsets of +/-0.39, +/-0.78 and +/-6.35 mV, out of range, garbled reads).
     - closed
   * - 3
     - A PTAT trim unit over-corrects a 3 mV offset by 0.43 mV at 70 C.
     - high
     - Trim unit from the bandgap core's flat IREF over res_high_po.
     - ``benches/trim.py`` prints ``step_mv`` at every corner at 0 and 70 C; row ``offset_trimmed``, and row ``offset_trimmed_planted`` for a part with +5 mV planted on the electrode bias, trimmed at 27 C and read at 0 and 70 C.
     - met (0.157 mV worst; the planted part reads 0.058 mV worst)
   * - 4
     - VREF from a supply divider misses +/-10% and puts a third of the ripple on OUT_IA.
     - high
     - Banba bandgap core for VREF_RAW, buffered; PSRR read on OUT_IA - VREF.
     - ``benches/startup.sp`` prints ``vref_err_pct``; row ``psrr``.
     - met (VREF error -0.21 to +0.15%, startup bench, schematic; PSRR 98.4 dB worst)
   * - 5
     - Balancing nodes near 1.0 V at ss and 0 C leave the ota's PMOS pair no headroom.
     - medium
     - Balancing nodes at or below 0.8 V at ss_1v62_0c, pfet_01v8_lvt ota input pair.
     - ``benches/stability.sp`` prints ``tail_margin_mv`` of the balancing ota.
     - met (385 mV of tail margin at ss_1v62_0c, and 88.3 and 96.7 degrees for the balancing loop there in the 40 and 52 dB ranges)
   * - 6
     - pfet_01v8 core pairs leave 0.12 V for a 0.25 V tail, and the feedback gate moves 75 mV in the 40 dB range.
     - medium
     - All four core pairs pfet_01v8_lvt in weak inversion.
     - Row ``gain_40`` at ss_1v62_0c, and ``benches/recovery.sp`` (row ``ia_recovery``), which rails OUT_IA either way for 1 ms in the 40 dB range.
     - met (39.76 dB at ss_1v62_0c); over the three corners the railed output comes back within 10 mV 7.5 to 12.7 us after the step
   * - 7
     - Wrong noise transfer factors; 5 uVrms fails at 70 C with R1 = 20 kOhm and undegenerated sinks.
     - high
     - R1 near 10 kOhm, sinks degenerated to gm x R_S of at least 4, 400 um2 input pair.
     - Row ``noise`` at 0, 27 and 70 C, with the largest contributions printed.
     - met (1.34 uVrms worst)
   * - 8
     - The biquad's share of the gain error was a quarter of its size.
     - medium
     - Biquad ota gain of 70 dB at ss_1v62_0c, G_core = 24.9.
     - Rows ``gain_40`` and ``gain_52`` at every corner; ``benches/biquad.sp`` prints the droop.
     - met at every corner; Q 0.708 to 0.711 (biquad block transient, schematic)
   * - 9
     - The 150 Hz channel run is too long for the CI aim.
     - medium
     - 8 ms of settling, 2 ns clock edges, a timed 1 ms slice, CPU time in every log.
     - Each bench's log keeps ngspice's ``rusage`` figures.
     - over the aim by 5 minutes on the machine of the main line's runs. The clean-clone ``.ci/run`` of commit b801d69 ran its 150 Hz channel run in 5006 s on one core of a slower machine, beside the other runs (row 21 compares the machines). Before it, the clean-clone ``.ci/run`` of commit c0f44bd, with the input stage, ota, divider and trim DAC extracted and a configuration of its own for each drawn leaf, took 2090 s (34.8 minutes) on 8 cores and 148.6 CPU-minutes, under the 200 that a 2-core machine allows in CI's 120 minutes; ``signoff/rovelle.toml`` took 1984 s and the four leaf configurations 755 s one after another beside it. Earlier, the clean-clone ``.ci/run`` of commit 40848c1, which added the model, agreement, logic and flow benches, took 2667 s (44.5 minutes) on 8 cores. ``signoff/rovelle.toml`` took 2531 s; its 150 Hz channel run started 4.5 minutes after the configuration and took 2128 s on one core, beside the agreement bench's six 1 kHz channel runs (each 1 kHz channel run 375 to 423 s). Before those benches, the clean-clone ``.ci/run`` of commit 2b3aada took 2134 s (35.6 minutes). Its configurations ran side by side: ``signoff/rovelle.toml`` took 2042 s, of which the 150 Hz channel run took 1818 s on one core (each 1 kHz channel run 327 to 372 s), and ``signoff/rovelle_ia_core.toml`` took 62 s; the build and pytest took the rest. Tried: 10 ns clock edges and a 1 us step (20% less analysis time on a 1 ms slice; gains moved by under 0.001 dB), in the design; the channel benches on the extraction with its parallel fingers merged (113 devices against Magic's 954, which made a 1 kHz run more than four times as long), in the design; ``.option bypass=1`` (31% less analysis time, but the 1 kHz gains at tt moved by -0.03 and -0.05 dB), not used; tmax, trtol and gear, which changed the time points by at most 5%. CI at the landing of commit 2b3aada reported 2569 s.
   * - 10
     - With its own core for VREF, the startup row no longer sees a beta multiplier stuck at zero.
     - medium
     - The startup bench prints the later of VREF and the beta multiplier's current settling.
     - Fault ``startup_branch_cut`` must fail row ``startup``.
     - caught (the row fails at ss_1v62_0c and at tt after the 10 us ramp; at ff_1v98_70c the pair starts by itself)
   * - 11
     - The bandgap core has no start-up of its own: with a few mV of amplifier offset of the wrong sign it rests at zero current while the beta multiplier runs.
     - high
     - A start-up branch in the core forces current until a PNP conducts, then releases. An emitter ratio of 24 (delta VBE of 82 mV) keeps VREF inside its band with that offset.
     - Row ``startup_core_offset`` runs the start-up with a core amplifier offset of about 9.4 to 9.7 mV of each sign.
     - met (12.7 us worst, VREF error -7.0 to +6.7% over the three corners with offsets of 9.4 to 9.7 mV; sign-off run of commit 2b3aada, schematic)
   * - 12
     - The schematics carried junction areas but no wire capacitance, so every loop's margin and every settling time was read without the wiring that a drawn block adds.
     - medium
     - Every block that is not drawn carries an estimated load on each net, 2 fF plus 1 fF per device pin plus 10 fF per pin of one of our own blocks (0.1 fF/um over an estimated route), written by ``tools/wire_loads.py``. The drawn input stage carries none, since its extraction gives its own.
     - ``tests/test_wire_loads.py`` fails when a committed block differs from the generator's output; every row of ``signoff/rovelle.toml`` runs with the loads.
     - met: in the sign-off run of the clean-clone ``.ci/run`` of commit 2b3aada every row that was met before stayed met with the loads (phase margin 65.1 degrees worst against 65.8 without them, start-up 13.4 us worst against 10.4, supply current 37.6 uA against 37.0, gains 39.76 to 39.85 and 51.77 to 51.82 dB against 39.71 to 39.88 and 51.73 to 51.82); the rows that hold the input stage ran on its extraction in that run. Earlier, one ``signoff sim`` run of each testbench at tt before the input stage was drawn read a worst phase margin of 65.4 degrees and a start-up of 7.5 us, with noise, CMRR and trim unchanged in every printed digit
   * - 13
     - The input stage held devices that no layout can draw (input cascodes of W = 1000 in one finger, sinks of 640 um fingers, input pair of 400 um), and the kit's models are binned by finger width, so a drawn version would simulate in other bins than the schematic.
     - high
     - Fingers of 10 um on the pairs and cascodes and 20 um on the sinks, all in the bin that starts at 7 um, carried as nf in the schematic and drawn finger for finger. The input cascodes went to L = 1 at the same W/L, a quarter of the gate area.
     - ``signoff/rovelle_ia_core.toml`` (drc, lvs and pex of the drawn core, the noise row on its extraction, and the fault ``ia_core_r1_contact`` that lvs must fail); rows ``noise`` and ``cmrr`` of ``signoff/rovelle.toml`` on the extraction.
     - met: in the clean-clone ``.ci/run`` of commit 2b3aada, ``signoff run signoff/rovelle_ia_core.toml`` ended in SIGNOFF PASS (drc, lvs and pex pass, noise 1.34 uVrms worst at ss_1v62_0c and 70 C on the extraction, the fault caught by lvs), and in ``signoff run signoff/rovelle.toml`` the noise row read 1.34 uVrms worst and the cmrr row 94.7 dB worst of ten samples at tt on the merged extraction (the 100 dB stretch figure missed on 2 of 10 samples)
   * - 14
     - The three sign-off corners do not reach the other crossings of the ranges: slow and cold at 1.98 V, fast and hot at 1.62 V, and passives at the corner opposite the transistors.
     - medium
     - Each block's shortest testbench runs once at six crossings before the corners count as closed.
     - ``make crossings`` with ``crossings/rovelle_crossings.toml``, which writes ``doc/crossings.md``.
     - met at every crossing except one: ``make crossings`` of commit 8b60f4a (2254 s on 8 cores), with the drawn leaves (ia_core, ota, gain_div, trim_dac) extracted and the bias and biquad schematic with wire loads, also ran the process skews sf and fs at 1.62 V, 0 C and 1.98 V, 70 C. Worst phase margin 62.6 degrees (ss_1v62_0c_rclow), loop gain 48.8 dB (fs_1v98_70c), start-up 10.8 us and 13.8 us with a core amplifier offset, noise 1.33 uVrms, offset after trim 0.060 mV on its two samples, 1 kHz band gains 39.76 to 39.95 and 51.79 to 51.96 dB at the skews; psrr_mismatch missed at sf_1v62_0c (69.26 dB, see row 19)
   * - 15
     - The psrr row runs on the nominal part, while the rejection of a symmetric current-balancing stage comes from its matching.
     - medium
     - Own row ``psrr_mismatch``: ten fixed-seed mismatch samples at tt, each trimmed first, at least 70 dB.
     - Row ``psrr_mismatch``.
     - met (103.0 dB worst of ten samples at tt on the extracted input stage, sign-off run of the clean-clone ``.ci/run`` of commit 2b3aada; 101.5 dB earlier in ``signoff sim`` of the psrr bench with the input stage as schematic)
   * - 16
     - BAND unknown at the release of reset: the clock logic loads an unknown band, its end-of-period compare is then unknown, the count never wraps to a known value, and every phase stays X until the next reset (2888 unknown outputs in the reset test with BAND left X for ten cycles).
     - medium
     - None in the logic: a flop holds 0 or 1 in silicon, so this is simulation pessimism, and BAND is a static pin. The datasheet requires BAND driven when RST_N is released.
     - Row ``logic_reset`` (BAND and RST_N driven from time 0) and the testbench's band changes in every phase.
     - not mended, written down (datasheet, Clock logic)
   * - 17
     - A model that took the biquad's ratios from the drawn values would pass a biquad whose coupling capacitor is drawn at twice its width, whose corner is 1.78 kHz in the 1 kHz band (``signoff sim`` of the model bench at tt with the fault applied).
     - medium
     - The model bench fits the ratios to the sampled integrator outputs of a block transient at each corner, and the corner is found by tones through the model.
     - Rows ``filter_corner_150`` and ``filter_corner_1k``; fault ``couple_unit_wide`` (coupling capacitor twice its width) must fail row ``filter_corner_1k``.
     - met and caught: in the clean-clone ``.ci/run`` of commit 40848c1 the corners read 149.97 to 150.23 Hz and 1000.0 to 1001.7 Hz over the three corners, and the fault failed row ``filter_corner_1k`` at all three corners (1777.8 to 1793.4 Hz)

Review of the drawn channel
---------------------------

The part of the plan that draws every leaf and adds power-down was reviewed against the specification, the netlists, the benches and the records after the specification was signed off. The rows below are the findings of that review that the drawn amplifier leaves answer. Figures marked "CI" come from ``signoff run`` in the clean-clone ``.ci/run`` named in the project readme; the others name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 18
     - The balancing ota's input pair leaves saturation where PMOS is fast and hot: 0.116 V from its tail to its drains at ff_1v98_70c and 0.066 V at process fs, 1.98 V, 70 C, with the balancing loop's DC gain in the 52 dB range down to 34.6 and 23.1 dB.
     - high
     - Mirror load and second stage in nfet_01v8_lvt, the input pair at W = 10, L = 4 in two fingers (a quarter of its former W/L, twice its L), the second stage at L = 4. Three attempts are in ``doc/failures.md``.
     - Own row ``loop_gain`` (at least 40 dB at every corner); the stability bench prints the tail and pair margins from node voltages; ``make crossings`` runs stability at the skews sf and fs.
     - met: ``loop_gain`` read 52.0 dB (ff_1v98_70c) to 56.2 dB (ss_1v62_0c) in CI (commit c0f44bd, amplifier leaves extracted), and 48.8 dB worst at the skews (fs_1v98_70c) in ``make crossings`` of the same commit
   * - 19
     - At process sf, 1.62 V, 0 C one of ten trimmed mismatch samples reads a PSRR of 68.9 dB.
     - medium
     - VBPC comes from a branch of its own in the bias, so the VBP branch's NMOS sink has VBP above its cascode instead of VBPC, and the cascode keeps its headroom at that skew. Cause found before the fix: the sink cascode had 29 mV across it in the worst sample, so the current that every PMOS tail copies followed VDD, and the tails' mismatch turned it into a differential signal. Two earlier attempts are in ``doc/failures.md``.
     - ``make crossings`` runs psrr with ten samples at the four skews.
     - met: 81.2 dB worst at sf_1v62_0c, 95.8 and 100.2 dB at fs_1v62_0c and sf_1v98_70c, and 70.07 dB at fs_1v98_70c, which is met with no margin (``make crossings`` of commit f83773b, the drawn amplifier leaves extracted, bias and biquad schematic). The datasheet's known limits give the likely cause at fs_1v98_70c.
   * - 20
     - A second draw of ten samples reads the step between the last two codes from 0.15 to 0.56 mV against a mean of 0.39 mV, so a step's error can pass half a step.
     - medium
     - Trim units of two fingers of W = 0.5, L = 16.6, each finger its own instance, copying VBT diodes of the same fingers at L = 16. Units of W = 1, L = 16.8 (the same area) read 2.0% current mismatch against 4.4% for the former W = 0.5, L = 8.8, from 62 copies of each in one ``signoff sim`` run at tt. At mid-scale all 31 units change sides, so the step's error has a sigma of about 11% and stays within half a step at three sigma.
     - Row ``offset_trimmed`` of ``signoff/rovelle_trim_dac.toml`` and of ``signoff/rovelle.toml``; the Monte Carlo record of the next work gives the spread.
     - met: offset after trim 0.227 mV worst over eight samples at every corner in ``signoff/rovelle_trim_dac.toml`` (Magic's extraction as written) and 0.231 mV in ``signoff/rovelle.toml``; the model bench read the step at mid-scale as 0.410, 0.412 and 0.411 mV at ss_1v62_0c, tt and ff_1v98_70c (CI, commit c0f44bd). Over the 100 trimmed samples of the Monte Carlo record the step at the kept code reads 0.313 to 0.499 mV (mean 0.412, sigma 0.026 mV) and the offset after trim stays within -0.25 to +0.25 mV at the four points of supply and temperature (``make montecarlo`` at commit b801d69, the amplifier leaves extracted, the bias schematic). In the clean-clone CI of commit b801d69 the row read 0.278 mV worst in ``signoff/rovelle_trim_dac.toml`` (tt, 70 C, 1.98 V, sample 8) and 0.227 mV in ``signoff/rovelle.toml``, and the model bench read the step at mid-scale as 0.407, 0.405 and 0.399 mV at ss_1v62_0c, tt and ff_1v98_70c.
   * - 21
     - Long rows on every drawn leaf would double CI, and an unmerged extraction would run past a bench's limit.
     - medium
     - Each leaf's own row is short (stability for the ota and the divider, offset after trim for the DAC) and runs on Magic's extraction as written; every extraction that the channel's rows simulate has its parallel fingers merged. The trim DAC unmerged in the channel's rows cost a quarter more CPU and took CI past its budget (``doc/failures.md``), so the channel keeps the merged DAC. A 1 ms slice of the 150 Hz channel run took 107 s of CPU with the three leaves as schematic and 115 s with them extracted (``signoff sim`` at tt).
     - CI's time, with each configuration's time.
     - over the budget as measured on a slower machine: the clean-clone ``.ci/run`` of commit b88bff8, with every leaf extracted, took 6978 s on 8 cores and 449.8 CPU-minutes, with two diagnostic runs beside it for its first 30 minutes; the same design alone (commit 2842952) took 5064 s and 324.2 CPU-minutes. Configuration times 6722 s (channel), 141 s (bias), 535 s (biquad_sc), 284 s (gain_div), 337 s (ia_core), 407 s (ota), 513 s (phase_buf), 752 s (trim_dac). A 1 ms slice of the 150 Hz channel run took 1.24 times as long with every leaf extracted, measured before the layout keys went in (``doc/failures.md``). The run of commit b801d69 on the same machine took 371.5 CPU-minutes; the README gives the calibration against the machine of the 200 CPU-minute budget.
   * - 22
     - A 0.35 um res_high_po extracts as the fixed-width 0p35 device, 14% higher, silent in .noise and another class for LVS.
     - high
     - The divider's sixteen units (each two straight halves of l = 50.85) and the ota's nulling resistor (two segments of l = 22.76) are 0.36 um wide, with l set for the same value at tt. In the bias every res_high_po is a chain of straight 0.36 um segments (R_B 2, R_CA 4, R_C 2, R_P 2, R1 2, each R2 half 12, R_OUT 12) whose l keeps the chain's value at tt with a head of about 702 Ohm a segment; the schematic's IA gain at tt read 40.0102 dB with these segments and the pair's new fingers, against 40.0100 dB before (ia_ac bench, ``signoff sim``, schematic bias).
     - lvs of each leaf's configuration; every row of ``signoff/rovelle.toml``; ``tests/test_layout.py`` refuses a drawn resistor under 0.36 um in every drawn leaf.
     - met: lvs, drc and pex passed in each leaf's configuration, the bias's among them, every res_high_po of the seven leaves 0.36 um wide (CI, commit b88bff8)
   * - 23
     - The stability bench read the ota tail's vdsat by instance name, which an extraction renumbers.
     - medium
     - The bench reads the tail's and the input pair's voltages from nodes and holds them against the largest vdsat that a schematic run read over the corners and skews (0.19 and 0.13 V). Once the bias is drawn, ``tools/break_loop.py`` cuts the bandgap loop from the bias's merged extraction, finding the drivers of core_gate by their gates (core_a and amp_mirror), since the extraction renumbers them; the Monte Carlo bench reads the multiplier as the drop across R_B instead of a device's current.
     - Row ``stability`` of ``signoff/rovelle_ota.toml``, ``signoff/rovelle_gain_div.toml`` and ``signoff/rovelle.toml``, all on the extracted ota, the last with the loop cut from the drawn bias; tests of the cut by gates in ``tests/test_tools.py``.
     - met: 62.74 deg worst in ``signoff/rovelle_ota.toml``, ``signoff/rovelle_gain_div.toml`` and ``signoff/rovelle.toml`` (CI, commit b88bff8), on the bandgap loop cut from the drawn bias's merged extraction, each on the extracted ota; ``make montecarlo`` ran its 100 samples on the drawn bias (commit cedd59c)
   * - 24
     - With PD high at tt and the master clock running, the clock logic's 13 flip-flops draw about 0.35 uA and the clock buffer 75 nA, and the start-up pull-up, which hangs from the multiplier's gate node that power-down takes to VDD, draws 0.5 to 6 uA.
     - high
     - PD is a NOR input of the phase buffer's first gate, so CLK stops there, and it holds the clock logic in reset through two flip-flops that release it on whole periods. In the bias, PD takes every gate node of the multiplier, its mirrors and the bandgap core to the rail that turns it off, and a series PMOS (kick_cut, gate on PD) cuts the start-up pull-up from the multiplier's gate node while kick is held low.
     - Own rows ``pd_current`` (at most 0.1 uA at tt) and ``pd_current_hot`` (1 uA at ff_1v98_70c) from the power-down bench, a transient with CLK running and the logic as kit cells; ``wake_up`` from the startup bench with a core amplifier offset of each sign; ``gain_pd_cycle``; the fault ``pd_kick_uncut``; the logic testbench and the reset test assert PD in each phase.
     - met: 0.0048 uA at tt and 0.42 uA at ff_1v98_70c with CLK running; wake-up 29.8 us worst (ss_1v62_0c) with an amplifier offset of each sign; gain after a 200 us power-down +0.0010 dB against the settled gain before it; the fault ``pd_kick_uncut`` caught by pd_current; logic testbench 0 failures and reset test 0 unknowns with PD in each phase (CI, commit b801d69, amplifier leaves extracted, bias, biquad and phase buffer schematic). Row 21 gives that run's time.
   * - 25
     - Under the sign-off's ten mismatch samples at tt, the input pair's tail current spreads with a sigma of 8.1% and the core ratio follows it with a slope of 0.50, because 2/gm of the input pair is two thirds of R1_eff, so the IA gain spreads by 0.35 dB (sigma) against a tolerance of +/- 0.5 dB.
     - high
     - Both. The bias copies the multiplier to VBP through twelve parallel tail units on cascoded sinks, with the multiplier pair at W = 128, L = 2 and the NMOS mirror at W = 4, L = 8 (0.121 dB on its own). The input tails carry 10 uA each, R1 is 6.21 kOhm a half and R2 477 kOhm, so 2/gm of the input pair is under half of R1_eff and the gain moves by 0.018 dB per 1% of bias current (0.040 dB before). The trim mirror in the bias gives 4/3 of its diode's current, because the step follows R1_eff. Attempts are in ``doc/failures.md``.
     - Own row ``gain_sigma`` (sigma of the 40 dB gain over ten fixed-seed samples at tt, at most 0.1 dB); the Monte Carlo record (``make montecarlo``, 100 trimmed samples in both ranges).
     - met: 0.062 dB over the sign-off's ten samples at tt with the amplifier leaves extracted (CI, commit b801d69), 0.051 to 0.071 dB at every crossing and skew (``make crossings`` of commit f83773b, before the bias's parallel units were merged into one instance each; the crossings were not run again after the merge), and 0.053 dB (40 dB range) and 0.061 dB (52 dB range) over 100 trimmed samples (``make montecarlo`` at commit b801d69, ``doc/montecarlo.md``), with no sample outside the gain limits. What moved: supply current 37.3 to 59.4 uA, noise 1.32 to 1.20 uVrms worst, the tails' cascode at ss_1v62_0c 0.25 to 0.18 V against a vdsat of 0.12 V, offset before trim sigma 0.74 mV over the 100 samples.
