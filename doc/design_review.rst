Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements and the plan alone. They worked concrete cases by hand and on numeric macromodels, and ran no circuit simulation. A second reading of the plan added the cases SR-1 and SR-2. The first cut on transistors was then reviewed by reading its netlists, benches and measurement code and by short simulations at one corner at a time, which added RV-1 to RV-9. The figures in the fixes of RV-2, RV-5 and RV-7 come from signoff sim runs of the named benches with the drawn zn_core extracted: settle, output_step and output_sigma on commit bf38f7e, the mismatch run and core_loop on the commit after it, which enlarged the gate-line loop capacitors and shortened the bit resistors. Each finding below gives the failing case, how severe it was, what was changed, and the bench, row or cell bench that now covers it.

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
     - A threefold boost of the Rx bias for about 0.9 us after PD falls, ended as a ramp by a source switch whose gate rises through a weak pull-up into 1.2 pF (a 2.4 us boost kicked 2.4 uA at its end and settled at 5.1 us at typical).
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
     - the crossings record of the project (Crossings of the ranges)
