"""Filter benches that set the bias currents first: notch, allpass, tune, run, settle, power, thd, model, supply."""

import argparse
import dataclasses
import sys

import numpy as np

from . import measure, model as behavioural, spice
from .blocks import Characterisation, Levels, model_terms
from .deck import DC_INPUT, BenchError, Corner, Setting, filter_circuit, preamble
from .filterbench import ac_response, operating_point, sample_bias, set_bias

F_TARGET = 1e6
Q_TARGET = 2.0
TUNE_TARGETS = [0.39e6, 0.7e6, 1.0e6, 1.3e6, 1.64e6]
Q1_TARGETS = [0.3e6, 2.5e6]
Q1_TOLERANCE = 0.15
ZERO_CODES = (7, 8, 9)
ZERO_BAND = (0.5, 2.0)
ZERO_POINTS = 151
SUPPLY_ENDS = (3.0, 3.6)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fine_notch(corner, setting, freq, k, name):
    """Sweep around the coarse minimum in 0.05 % steps and join it to the coarse sweep."""
    centre = measure.notch_frequency(freq, k)
    fine_freq, _, fine_k = ac_response(corner, setting, 8, centre * 0.98, centre * 1.02, name, linear=81)
    return measure.merge_sweeps((freq, k), (fine_freq, fine_k))


def notch(corner):
    setting = sample_bias(corner, F_TARGET, Q_TARGET)
    freq, _, k = ac_response(corner, setting, 8, 10e3, 10e6, "notch_coarse")
    freq, k = fine_notch(corner, setting, freq, k, "notch_fine")
    notch_frequency = measure.notch_frequency(freq, k)
    say("fp_mhz", setting.fp / 1e6)
    say("q", setting.q)
    say("notch_mhz", notch_frequency / 1e6)
    say("offset_pct", measure.offset_pct(notch_frequency, setting.fp))
    say("depth_db", measure.notch_depth_db(freq, k))

    # Fit the zero at the codes around the notch, on the nominal run only
    if corner.is_sample:
        return
    offsets = []
    for code in ZERO_CODES:
        at_code = setting if code == 8 else Setting(
            setting.ibgm, setting.ibrx, setting.fp, setting.q,
            nodeset=operating_point(corner, setting, code, f"zero_{code}_op"))
        low, high = (setting.fp * edge for edge in ZERO_BAND)
        freq, _, k = ac_response(corner, at_code, code, low, high, f"zero_{code}", linear=ZERO_POINTS)
        zero, pole, _ = measure.zero_and_pole(freq, k, low * 1.01, high / 1.01)
        offsets.append(measure.offset_pct(zero, setting.fp))
        say(f"zero{code}_pct", offsets[-1])
        say(f"pole{code}_pct", measure.offset_pct(pole, setting.fp))
    say("zero_worst_pct", measure.largest_by_magnitude(offsets))


def allpass(corner):
    setting = set_bias(corner, F_TARGET, Q_TARGET)
    freq, _, k = ac_response(corner, setting, 16, 10e3, 10e6, "allpass")
    say("fp_mhz", setting.fp / 1e6)
    say("q", setting.q)
    say("dev_db", measure.allpass_deviation_db(freq, k))


def tune(corner):
    blocks = Characterisation.run(corner)
    reached = []
    for target in TUNE_TARGETS:
        setting = set_bias(corner, target, Q_TARGET, name=f"tune_{target / 1e6:.2f}", blocks=blocks)
        reached.append(setting)
    say("fp_low_mhz", reached[0].fp / 1e6)
    say("fp_high_mhz", reached[-1].fp / 1e6)
    say("q_min", min(setting.q for setting in reached))
    say("q_max", max(setting.q for setting in reached))
    least = blocks.falling_rx() - 1
    say("rx_least_kohm", blocks.rx[least] / 1e3)
    say("rx_least_ibrx_ua", blocks.rx_currents[least] * 1e6)
    if least == len(blocks.rx) - 1:
        print("Rx falls up to the top of the characterised IBRX sweep, so the sweep limits it", flush=True)
    else:
        print("Rx stops falling inside the characterised IBRX sweep, so the conveyor limits it", flush=True)
    for label, target in zip(("low", "high"), Q1_TARGETS):
        # Stretch: a target that the bias can't reach leaves its figure unprinted, and the binding ones stand.
        # Wherever Q ends within tolerance, the f_p reached is printed, even off the target.
        try:
            reached = set_bias(corner, target, 1.0, name=f"q1_{target / 1e6:.2f}", blocks=blocks, reach=None)
        except (BenchError, measure.MeasureError, spice.SimulationError) as error:
            (corner.folder / f"q1_{label}.why").write_text(f"{error}\n")
            print(f"stretch target {target / 1e6:g} MHz at Q = 1 not reached, see q1_{label}.why", flush=True)
            continue
        if abs(reached.q - 1) > Q1_TOLERANCE:
            print(f"stretch target {target / 1e6:g} MHz at Q = 1 ended at Q = {reached.q:.3g}", flush=True)
            continue
        say(f"q1_fp_{label}_mhz", reached.fp / 1e6)
        say(f"q1_q_{label}", reached.q)


def transient(corner, setting, name, code, input_source, pd, stop, step, vectors):
    """Run a whole-filter transient and return its time and vectors.

    A transient that starts awake (pd a constant 0) at a constant code first wakes the filter
    at that code and takes its node voltages as a nodeset, because ngspice finds no initial DC
    solution of the whole filter without one at some corners.
    """
    lets = "\n".join(f"let {vector} = {expression}" for vector, expression in vectors.items())
    awake = isinstance(pd, int) and pd == 0 and isinstance(code, int)
    nodeset = operating_point(corner, setting, code, f"{name}_op") if awake else None
    deck = preamble(corner, f"zapnotch transient {name}", nodeset=nodeset) + filter_circuit(corner, setting, code, input_source, pd) + (
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n{lets}\n"
        f"linearize {' '.join(vectors)}\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n.end\n")
    spice.run(deck, name, corner.folder, timeout=3000)
    data = measure.read_wrdata(corner.folder / f"{name}.txt", list(vectors))
    return data


def run(corner):
    """Wake, then codes 0, 8 and 16 in one transient, with the pilot tone on the f_p that the bias was set for."""
    setting = set_bias(corner, F_TARGET, Q_TARGET)
    tone = F_TARGET
    period = 1 / tone
    wake = 1e-6
    starts = {0: 6e-6, 8: 0.0, 16: 0.0}
    switch_8 = starts[0] + 12 * period
    starts[8] = switch_8 + 8e-6
    switch_16 = starts[8] + 12 * period
    starts[16] = switch_16 + 8e-6
    stop = starts[16] + 11 * period
    data = transient(corner, setting, "run", [(0.0, 0), (switch_8, 8), (switch_16, 16)],
                     f"iph 0 in sin({DC_INPUT:.6g} 1u {tone:.9g} {wake:.6g})", [(0.0, 1), (wake, 0)],
                     stop, 2e-9, {"iout": "i(vout)", "vout": "v(out)"})
    amplitude = {code: measure.tone_amplitude(data["scale"], data["iout"], tone, start) for code, start in starts.items()}
    awake = data["scale"] >= starts[0]
    say("tone_mhz", tone / 1e6)
    say("fp_mhz", setting.fp / 1e6)
    say("direct_ua", amplitude[0] * 1e6)
    say("notch_ua", amplitude[8] * 1e6)
    say("allpass_ua", amplitude[16] * 1e6)
    say("rejection_db", measure.rejection_db(amplitude[0], amplitude[8]))
    say("out_low_v", float(np.min(data["vout"][awake])))
    say("out_high_v", float(np.max(data["vout"][awake])))


def settle(corner):
    """2 uA DC input, code 8: output settling and excursion after PD is released."""
    setting = set_bias(corner, F_TARGET, Q_TARGET)
    release, stop = 5e-6, 45e-6
    data = transient(corner, setting, "settle", 8, f"iph 0 in dc {DC_INPUT:.6g}", [(0.0, 1), (release, 0)],
                     stop, 2e-9, {"iout": "i(vout)", "vpd": "v(pd)"})
    t = data["scale"]
    edge = measure.crossing_time(t, data["vpd"], corner.vdd / 2, "fall")
    final = float(np.interp(40e-6 + release - 5e-6, t, data["iout"]))
    say("final_ua", final * 1e6)
    say("t_us", measure.settle_time(t, data["iout"], edge, 0.01 * DC_INPUT, final=final) * 1e6)
    say("wake_peak_ua", measure.wake_peak(t, data["iout"], edge, final) * 1e6)
    say("wake_min_ua", measure.wake_min(t, data["iout"], edge, final) * 1e6)


def power(corner):
    """Active power at code 16 with 2 uA DC, at the 1 MHz setting and at the 1.6 MHz one."""
    blocks = Characterisation.run(corner)
    for label, target in (("", F_TARGET), ("_1p6", 1.6e6)):
        setting = set_bias(corner, target, Q_TARGET, name=f"power{label}", blocks=blocks)
        data = transient(corner, setting, f"power{label}", 16, f"iph 0 in dc {DC_INPUT:.6g}", 0, 10e-6, 5e-9,
                         {"isup": "i(vsup)", "ibgm": "i(vxbgm)", "ibrx": "i(vxbrx)"})
        t = data["scale"]
        window = t >= 5e-6
        current = sum(float(np.mean(data[name][window])) for name in ("isup", "ibgm", "ibrx"))
        say(f"active{label}_mw", corner.vdd * current * 1e3)


def thd(corner):
    """All-pass mode, 5 uA peak on 6 uA DC at 1 MHz."""
    setting = set_bias(corner, F_TARGET, Q_TARGET)
    start = 10e-6
    data = transient(corner, setting, "thd", 16, f"iph 0 in sin(6u 5u {F_TARGET:.9g} 0)", 0,
                     start + 10.5 / F_TARGET, 1e-9, {"iout": "i(vout)"})
    say("thd_db", measure.thd_db(data["scale"], data["iout"], F_TARGET, start))
    window = data["scale"] >= start
    say("iout_min_ua", float(np.min(data["iout"][window])) * 1e6)


def supply(corner):
    """f_p at the bias set for 1 MHz at the corner's supply, read again at both ends of the supply range."""
    setting = set_bias(corner, F_TARGET, Q_TARGET)
    say("fp_mhz", setting.fp / 1e6)
    reached = {}
    for vdd in SUPPLY_ENDS:
        # Keep the bench mirrors on the corner's supply, so that only the filter sees the new VDD
        moved = dataclasses.replace(corner, vdd=vdd)
        held = Setting(setting.ibgm, setting.ibrx, bias_vdd=corner.vdd)
        label = f"{vdd:.1f}".replace(".", "v")
        held.nodeset = operating_point(moved, held, 8, f"supply_{label}_op")
        freq, vx, _ = ac_response(moved, held, 8, F_TARGET / 8, F_TARGET * 8, f"supply_{label}")
        reached[vdd], _ = measure.pole_frequency_and_q(freq, vx)
        say(f"fp_{label}_mhz", reached[vdd] / 1e6)
    say("fp_supply_pct", measure.supply_shift_pct(reached[SUPPLY_ENDS[0]], reached[SUPPLY_ENDS[1]], setting.fp))


def k_at(corner, setting, code, frequency, name):
    """K of the whole filter at one frequency, from a three-point sweep around it."""
    freq, _, k = ac_response(corner, setting, code, frequency * 0.999, frequency * 1.001, name, linear=3)
    return k[1]


def model(corner):
    """The model from block benches at this bias, against the whole filter at the same bias."""
    blocks = Characterisation.run(corner)
    setting = set_bias(corner, F_TARGET, Q_TARGET, name="bias", blocks=blocks)
    terms = model_terms(corner, setting, Levels.from_nodeset(setting.nodeset), F_TARGET, blocks.capacitance)
    predicted = behavioural.predict(terms, F_TARGET)

    # Print the block terms
    say("gm_us", terms.gm * 1e6)
    say("tau_gm_ns", terms.tau_gm * 1e9)
    say("zc_ratio_error_pct", (terms.zc_ratio - 1) * 100)
    say("tau_zc_ns", terms.tau_zc * 1e9)
    say("rx_kohm", terms.rx / 1e3)
    say("follower_error_pct", (terms.a - 1) * 100)
    say("tau_a_ns", terms.tau_a * 1e9)
    say("array_error_pct", (terms.b_ratio[8] - 1) * 100)
    say("tau_b_ns", terms.tau_b[8] * 1e9)
    say("mirror_error_pct", (terms.m - 1) * 100)
    say("tau_m_ns", terms.tau_m * 1e9)
    say("zs_ohm", abs(behavioural.s_impedance(2j * np.pi * F_TARGET, terms)))
    say("cz_ff", terms.c_z * 1e15)
    say("cx_ff", terms.c_x * 1e15)
    say("cs_ff", terms.c_s * 1e15)
    say("c1_pf", terms.c1 * 1e12)

    # Run the transistors at the same bias
    freq, _, k = ac_response(corner, setting, 8, 10e3, 10e6, "model_notch_coarse")
    freq, k = fine_notch(corner, setting, freq, k, "model_notch_fine")
    notch_frequency = measure.notch_frequency(freq, k)
    freq16, _, k16 = ac_response(corner, setting, 16, 10e3, 10e6, "model_allpass")
    ac_response(corner, setting, 0, 10e3, 10e6, "model_direct_sweep")
    direct = k_at(corner, setting, 0, F_TARGET, "model_direct")
    notched = k_at(corner, setting, 8, F_TARGET, "model_tone")

    # Write the model's responses beside the transistors' sweeps
    sweep = np.geomspace(10e3, 10e6, 601)
    columns = [sweep] + [np.abs(behavioural.respond(sweep, terms, code)[1]) for code in (0, 8, 16)]
    np.savetxt(corner.folder / "model_response.txt", np.column_stack(columns), header="frequency k0 k8 k16")

    # Print the model beside the transistors
    say("fp_mhz", setting.fp / 1e6)
    say("model_fp_mhz", predicted["fp"] / 1e6)
    say("model_fp_lumped_mhz", predicted["fp_lumped"] / 1e6)
    say("q", setting.q)
    say("model_q", predicted["q"])
    say("offset_pct", measure.offset_pct(notch_frequency, setting.fp))
    say("model_offset_pct", predicted["offset_pct"])
    say("depth_db", measure.notch_depth_db(freq, k))
    say("model_depth_db", predicted["depth_db"])
    say("rejection_db", measure.rejection_db(abs(direct), abs(notched)))
    say("model_rejection_db", predicted["rejection_db"])
    say("allpass_dev_db", measure.allpass_deviation_db(freq16, k16))
    say("model_allpass_dev_db", predicted["allpass_dev_db"])
    say("fp_error_pct", abs(predicted["fp"] / setting.fp - 1) * 100)


BENCHES = {function.__name__: function for function in (notch, allpass, tune, run, settle, power, thd, model, supply)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench
    try:
        corner = Corner.from_environment()
        print(f"bench {bench} at {corner.name}", flush=True)
        BENCHES[bench](corner)
    except (BenchError, measure.MeasureError, spice.SimulationError, behavioural.ModelError) as error:
        print(f"bench {bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
