Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements and the plan alone. They worked concrete cases by hand and on numeric macromodels, and ran no circuit simulation. A second reading of the plan added the cases SR-1 and SR-2. The first cut on transistors was then reviewed by reading its netlists, benches and measurement code and by short simulations at one corner at a time, which added RV-1 to RV-9. The figures in the fixes of RV-2, RV-5 and RV-7 come from signoff sim runs of the named benches with the drawn zn_core extracted: settle, output_step and output_sigma on commit bf38f7e, the mismatch run and core_loop on the commit after it, which enlarged the gate-line loop capacitors and shortened the bit resistors. A second review of the landed design, by reading the netlists, the layout script, the benches and the kit's mismatch cards with the margin bench and scratch extractions at one corner, added RV-10 to RV-19, and made slow_hot (ss, 3.0 V, 85 C) a sign-off corner. Their figures come from `.ci/run` on a clean clone of commit 936a51b unless another run is named. Each finding below gives the failing case, how severe it was, what was changed, and the bench, row or cell bench that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The array mirrored a 1.2 uA weak-inversion follower current through two stages a half. Matched to 0.4 %, its gate lines put the path poles at 0.5 to 2.7 MHz (4 dB of notch depth, 10 dB of all-pass error); fast enough poles gave 2 % sigma.
     - high
     - The output sign comes from the inverting output mirror, so the array has one stage a half. The followers run at about 5 uA, and each gate line is driven by a follower in a loop around its reference.
     - notch_depth, notch_depth_mismatch, allpass_flatness; cell benches barray_ratio (path pole) and barray_sigma
   * - DR-2
     - Weak-inversion class-AB followers are linear only to about twice 1.2 uA. A 1 uApk tone moved the notch 1 % off the tone (25 to 26 dB of rejection at slow_cold), and THD at 5 uApk was -15 dB.
     - high
     - Square-law followers at about 5 uA with equal gm in the output pair.
     - function_typical, function, thd_allpass
   * - DR-3
     - Z, X and S floated in power-down. Waking from Z at VDD, the loop slewed 36 pC through the tail and the output settled at 5.0 to 5.1 us.
     - high
     - Z and X are held at VREF and S near its level by switches to a divider of tens of nA. The holds open when PD falls (the planned 1 us delay made things worse in simulation).
     - settle, pd_current
   * - DR-4
     - A tenfold Rx boost ended as a step kicks the output by 13 % through the offset change of the conveyor.
     - medium
     - A threefold boost of the Rx bias for about 0.9 us after PD falls, ended as a ramp by a source switch whose gate rises through a weak pull-up into 1.2 pF (a 2.4 us boost kicked 2.4 uA at its end and settled at 5.1 us at typical). The boost was later replaced by the wake window of RV-11.
     - settle
   * - DR-5
     - A regulated common-gate input cannot give 1.6 kOhm at 20 MHz and 15 % overshoot within 15 uA with 5 pF at IN.
     - high
     - A plain common-gate input with no loop, 30 uA, its source and sink matched at Z.
     - input_stability, allpass_flatness; cell bench input_ac
   * - DR-6
     - The gm and Rx ranges left out the MIM tolerance and the DC photocurrent (slow_cold reached only 1.45 MHz; the stretch low end lost half its gm sinking 2 uA).
     - medium
     - Ranges restated as 34 to 460 uS and 2.9 to 46 kOhm, OTA tail at least three times the DC input at the lowest gm.
     - tune_fp_low, tune_fp_high, tune_q_min, tune_q_max, stretch tune_q1 rows; cell benches ota_gm and conv_rx
   * - DR-7
     - Aiming f_p from ideal block values only, Z and X parasitics and Z_S pulled f_p 2.4 to 3.3 % low at 1.64 MHz.
     - medium
     - Every filter bench aims from block characterisation at its corner and then corrects f_p with up to two AC passes that scale both bias currents together, and reports the Q that results.
     - tune rows, every filter bench; model_fp once the model exists
   * - DR-8
     - The in-phase budget at code 8 added up to 27.7 dB, 1.7 dB over the limit.
     - medium
     - Budget capped at 3.3 %: array 0.5 %, output mirror 0.3 %, follower 1 %, capacitors 0.5 %, excess delay 0.8 ns.
     - notch_depth at every corner; cell benches conv_rx, barray_ratio, output_ac, ota_ratio
   * - DR-9
     - Power at the 1.64 MHz setting reaches 0.96 to 1.09 mW, and the locked row is taken at 1 MHz only.
     - medium
     - Bias inputs mirrored at 1:8 or more, and the power bench prints the power at the 1.6 MHz setting beside the locked figure.
     - active_power, and power.active_1p6_mw
   * - SR-1
     - OUT could not drive the NMOS mirror input of the next stage without a 20 uA source that existed only in the benches (code 0, 2 uA DC: the diode turns off and OUT leaves its compliance).
     - high
     - zn_output holds a standing source at OUT (about 30 uA with no input, set from the fixed reference), switched by PD and counted in active power. The bench load is the bare diode-connected NMOS, and the settling band stays at 1 % of the 2 uA signal (20 nA). The first source of 20 uA left only 7.5 uA at slow_cold with 2 uA in, because of a DC imbalance in the input stage, which is mended.
     - settle, active_power, function_typical, and the project's rows out_compliance_low, out_compliance_high and out_current_min; cell bench output_ac
   * - SR-2
     - No planned run puts the extracted conveyor core into the notch and all-pass benches, so 0.4 pF of routing at X (25.5 dB) would pass on the schematic.
     - high
     - A configuration of kind analog for the drawn core that reruns the notch and all-pass benches on its extracted netlist at every corner, against the same limits.
     - signoff/zn_core.toml runs DRC, LVS and capacitance extraction of the drawn core, and signoff/zapnotch.toml runs every locked row on its extracted netlist at every corner
   * - RV-1
     - The run bench put its tone on the measured notch, 1.2 to 1.7 % below the f_p that the bias set. At a tone on f_p the rejection was 24.1, 26.5 and 22.6 dB (typical, slow_cold, fast_hot). The array path's pole (15 MHz) lowered the zero by f_p/(2 Q f_B), which the output mirror path did not share.
     - high
     - The run bench puts its tone on 1 MHz. The array path delay is matched to the output mirror path: faster gate-line loops with cascoded sinks, and a switch with an rhigh resistor on each bit that gives every bit the same RC delay, so that the delay tracks the output mirror across the resistor corners. On the extracted core the resistors are balanced for equal bit delay with the drawn gate lines, and the zero sits within 0.21 % of f_p at codes 7, 8 and 9 at every corner; a tone on 1 MHz is rejected by 39.6, 38.1 and 34.4 dB (run bench, typical, slow_cold, fast_hot).
     - function_typical, function (tone on 1 MHz); notch.offset_pct at every corner
   * - RV-2
     - At PD release OUT peaked at 36.6 to 63.8 uA on standing currents of 13.6 to 42.1 uA and fell to -0.01 uA at slow_cold, which turned the next stage off. VBF was held at VSS, the follower's sink came up before its gate line, and S was held at VDD/3 rather than its working level.
     - high
     - S works at VDD/2, the level at which zn_bias holds it in power-down, set by a replica of the follower and a servo on VBF. The follower's switch, sink and the standing source into S start together from a timer (EN) once VBF has settled, and a second ramp hands the standing current at OUT over from a dump device about 1 us later, with OUT held at VSS until then. With the drawn core extracted the settle bench gives wake_peak 0.78, 0.13 and 0.88 uA and wake_min 12.2, 7.1 and 21.9 uA at typical, slow_cold and fast_hot.
     - settle.wake_peak_ua and settle.wake_min_ua at every corner (project rows wake_peak and wake_min)
   * - RV-3
     - The OTA's PMOS diode cascodes ran in triode at fast_hot and the NMOS ones kept 25 to 45 mV, which was the excess-delay miss there.
     - medium
     - XMbpd widened to W/L 1/2 and XMbnd made a cascode replica on a triode reference (XMbnt). zn_ota keeps 106 to 124 mV at the 1 MHz setting at every corner, and its excess delay at fast_hot is 0.74 ns (z) and 0.79 ns (zc). At the tuning ends 20 mV (fast_hot, 1.64 MHz) and 41 mV (slow_cold, 0.39 MHz) remain.
     - margin cell bench (least saturation margin of each block), ota_ratio
   * - RV-4
     - The OTA's z and zc copies (1 by 0.45 um and 2 by 0.4 um units) have a ratio sigma of 4.7 %, which moves the zero from the poles by half that.
     - high
     - Not mended, out of reach within the locked rows. The ratio error of a copy falls with its length and its current, not its area, and trades one for one with the delay of its diode node. Copies at four times the area reach 1.21 % but take the excess delay to 3.3 ns, which the model puts at about 10 dB of notch depth. Three times the diode current reaches 1.32 % within the delay and lifts the mismatch statistic from 21.3 to 30.2 dB, but raises the active power to 1.256 mW against 1.0 mW. The cell is unchanged, and the row stands unmet at 5.09 % with its three attempts (design note on the OTA's copy mismatch).
     - row ota_ratio_sigma (30 samples), the notch bench's offset per sample
   * - RV-5
     - The output mirror ran near weak inversion (sigma 0.7 to 1.1 % against 0.3 %), and the array halves added 0.5 and 0.86 %. The mismatch statistic was 21.1 dB.
     - high
     - The output mirror devices keep 144 um2 as 24 um by 6 um at 20 uA (gm/Id near 6), which gives a gain sigma of 0.32 % (typical) and 0.35 % (slow_cold) over 30 samples against the 0.3 % of the block budget, listed as open. VBC comes from a 0.8 um by 8 um diode and leaves the mirror drains 71 to 78 mV above saturation. The array halves add 0.29 % at code 8. Every sample takes the nominal bias of its corner. On the extracted core the 30 samples at typical give 35.1 to 69.0 dB and a mean less three sigma of 21.3 dB (notch bench, after the gate-line capacitors were enlarged for the drawn core).
     - notch_depth_mismatch; cell benches barray_sigma and output_sigma
   * - RV-6
     - Each mismatch sample re-aimed its own bias, which is a trim per die. Before the correction f_p spread from 0.944 to 1.089 MHz.
     - medium
     - Every mismatch sample runs the nominal characterisation and AC correction on the plain models of its corner and then its own filter at that bias. It prints its f_p, Q, notch frequency and offset.
     - notch_depth_mismatch
   * - RV-7
     - The gate-line loops of the conveyor had no stability row, and the array path peaked by up to 3.1 dB at code 31 at fast_hot. The output step came from an ideal source with a 5 ns edge, and C2's bottom plate was missing at S.
     - medium
     - Project rows gate_loop_p and gate_loop_n hold the step overshoot of each gate-line loop at codes 8, 16 and 31 within 15 % at every corner (core_loop deck; 13.8 % worst, GN at code 31 at fast_hot), and core_startup shows the translinear loop's current reaching its value on a 100 us supply ramp with PD low. output_step steps the photodiode current with a 0.5 ns edge inside the whole filter, with the OTA's zc output, the hold switch, C2 and an estimated 0.1 pF bottom plate at S: 0.40, 0.36 and 0.43 % overshoot on the extracted core.
     - gate_loop_p and gate_loop_n (step overshoot at codes 8, 16 and 31), core_startup, output_stability
   * - RV-8
     - Isolating every NMOS whose source is off VSS would need 11 isolated p-wells, whose junctions load X and which the extraction leaves out.
     - medium
     - Only the follower devices XMN1 and XMN2 sit in isolated p-wells. Every other NMOS of zn_core has its bulk on VSS. Each island's junction capacitance is carried as an estimated load at the top cell.
     - LVS of the drawn core (signoff/zn_core.toml), notch_depth and allpass_flatness on the extracted core
   * - RV-9
     - The crossings left out fast and hot at low supply, and the reference resistor that sets every standing current was not crossed against the transistors.
     - medium
     - Each block's shortest bench, the margin bench and the whole-filter notch and settle benches were run once at six crossings (make crossings).
     - the crossings record of the project (Corner crossings)
   * - RV-10
     - f_p spread with a sigma of about 4.5 % under mismatch. The review put it in the IBGM and IBRX chains and the translinear loop; the block benches then showed the OTA's gm at a fixed IBGM spreading 6.5 % through its output copies, which alone gives about 3.3 % of f_p.
     - high
     - IBGM chain by Pelgrom (XMGD and XMref 4.5 by 18 um, XMptd 4 by 4 um with XMtail eight of it), IBRX straight into a three-unit NRX diode of 16 by 8 um units with the copies at the same unit, XMN1 2.4 by 2.8 um. The OTA's mirror units carry source resistors of rppd, so the copies match by the resistors (gm sigma 1.21 %, copy-ratio sigma 1.08 % over 30 samples of the cell benches). Over 30 samples at typical f_p now has a sigma of 1.46 % of its mean (0.971 to 1.039 MHz), with little margin.
     - project row fp_sigma (notch bench, 30 samples at typical, sigma over mean); cell benches ota_gm and ota_ratio
   * - RV-11
     - At ss, 3.0 V, 85 C the 1.64 MHz setting ended at 0.797 MHz and settling took 5.28 us.
     - high
     - slow_hot is a sign-off corner. VREF sits at 5/9 of VDD; zn_core's NMOS units are 1.5 by 4.5 um with wider cascodes, XFN sits in an isolated p-well on GN, XHNC is 24 by 0.5 um and VCP moved up, with the other changes of the design note on the core's headroom. The margin bench gives zn_core 61 mV or more (commit b201542) and zn_ota 52 mV or more (commit 4efb4ab) at both tuning ends at the four corners. The wake-up now shorts C2 through a window that ends on a ramp in place of the Rx boost (design note on the wake window). At slow_hot the tuning reaches 0.390 to 1.639 MHz with Q 2.095 to 2.234, settle takes 4.24 us and every locked row holds; the notch zero sits +0.92 % from f_p there, outside the project's 0.3 % window (pending list).
     - every locked row at slow_hot; margin cell bench
   * - RV-12
     - Active power was 0.995 mW against 1.0 mW, with no room for the trim DAC.
     - medium
     - The fixed reference is a Vgs/R loop on rppd without the supply term, the wake timer line is cut after wake-up, zn_input and zn_output take their bias from quarter and half copies and share VREF, and the OTA's cascode bias runs at half of IBGM. Active power is 0.795 mW at typical at the 1 MHz setting and 1.163 mW at the 1.6 MHz setting.
     - project row active_power_margin (at most 0.90 mW at typical) beside active_power
   * - RV-13
     - f_p moved with the supply at a fixed bias, about 1 % from 3.0 to 3.6 V.
     - medium
     - A supply bench sets the bias at the corner's supply and reads f_p at 3.0 and 3.6 V with the pin currents held. XMref is cascoded from VREF and IBRX feeds the NRX diode with no mirror stage. Split by block, the rest comes from zn_core (XMN2's drain follows VDD, about +0.54 %) and zn_ota (about +0.3 %); a cascode on XMN2 was tried on a scratch core and left the filter at about +0.56 % (design note on f_p against the supply). f_p moves +0.75 to +0.83 % over the supply at the four corners against 0.5 %, open in the pending list.
     - project row fp_supply
   * - RV-14
     - The copy-ratio row cost 78 uA to meet by current.
     - medium
     - Met without current by the OTA's degenerated mirrors (1.08 % on the ota_ratio cell bench, 30 samples). The trim loop of the later revision puts the zero on the tone as well. The row reads 1.08 % in the sign-off.
     - ota_ratio_sigma; mismatch map
   * - RV-15
     - notch_depth_mismatch passed by 1.3 dB, less than its own sampling spread.
     - medium
     - A project row asks 24 dB on the same 30 samples. The OTA's copy error, which had the largest in-phase share, falls with the degenerated mirrors; the output mirror's gain sigma is 0.26 % (output_sigma cell bench). The 30 samples give 26.1 to 33.4 dB and a mean less three sigma of 25.1 dB.
     - project row notch_depth_mismatch_margin
   * - RV-16
     - The array_ratio bench left the A-island junction and X's wiring outside its sense, the schematic did not carry the drawn fingers, the bits did not share the reference centroid and units sat beside ties without a dummy.
     - high
     - The ratio deck carries the top cell's well loads and senses X beyond them; the schematic has ng= as drawn; every unit row has one pitch, dummies sit between ties and units, the A island takes a 0.5 um tap. array_ratio reads 0.99550 to 0.99861 over the four corners on the extracted core (design note on the core's headroom).
     - array_ratio at every corner (signoff/zn_core.toml)
   * - RV-17
     - The rule script counted an isolated island's tap as a substrate tie and measured wide-line runs per edge.
     - medium
     - Substrate ties are counted outside nBuLay only, and runs are measured along the joined close stretch of a line pair. Each has a planted case in the script's tests (a tie inside an island, a jogged line).
     - tests of the rule script; make layout-rules
   * - RV-18
     - The documents gave bias currents and the power at the 1.64 MHz setting that no run had printed, and credited the f_p spread to the wrong bench.
     - low
     - Figures in the README and the datasheet name the run that printed them.
     - README, datasheet
   * - RV-19
     - FP and FN have every device off in power-down, and their state at wake-up was not checked.
     - low
     - Copies of the settle deck at slow_hot started FP and FN at their working levels and left them to leakage, with the same settle time (4.26 us); started at the opposite rails, which the circuit does not reach, settling takes 7.13 us with or without two clamps, because the forced start drags X and VREF (design note on FP and FN at wake-up). No clamp was added.
     - settle at every corner; the design note's runs
