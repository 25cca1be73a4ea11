#!/usr/bin/env python3
"""Model bench: block decks at the corner, the real-number model, and transistors."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from censlew import measure                                   # noqa: E402
from censlew.measure import MeasureError                       # noqa: E402
from censlew import model_fit                                 # noqa: E402
from censlew.bench import ROOT, BenchError, corner, fail, preamble, run_ngspice   # noqa: E402
from collect_figures import figures                            # noqa: E402

WAKE_NS = 2.0
LEG_LEVELS = (0.7, 1.0, 1.3)
# The current into Sleep_Local is read this long after the legs turn on: p1sense
# keeps coupling charge into it for 20 to 40 ns after phase 1 (at ss_n40C_1v62),
# and the legs start overdriven while their bias settles. The charge beyond the
# settled current until then is the injection, spread in the model over twice its
# centroid, so that the even spread has the charge and the centroid measured.
SETTLED_NS = (30, 34)
# Sleep_Local moves to a level this long after the legs turn on
LEVEL_MOVE_NS = 12
# window after the legs turn on in which the phase deck reads the rise of Sleep_Local
RAMP_NS = (3, 6)
# Sleep_Local of the legs deck stops this far past the phase-1 stop level, so
# that the phase-1 sensor trips as in a wake-up
STOP_MARGIN_V = 0.02
MILLER_NS = 20
# VGND starts to fall this long after sleep_global, once the current into Sleep_Local
# has settled: p1sense keeps coupling charge into it for 20 to 40 ns after phase 1,
# and a drift of the reference current reads as gate-drain charge
MILLER_START_NS = 40
PLATEAU_A = 8e-3
# Sleep_Local ramps (V/ns) through the p3sense trip, and the levels it then holds for P3
TRIP_RAMPS = ((0.02, 0.62), (0.08, 0.85))
GATE_STEP = 0.02
DRAIN_STEPS = 18
# code and VGND start as a share of VDD, at both ends of the code range and low
REFERENCE_POINTS = ((0, 1.0), (15, 1.0), (0, 0.25), (15, 0.25), (8, 0.5))


def control(body, save):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(save), *body, ".endc", ".end"]


def sleep_source(rise_ns=WAKE_NS, ground="0"):
    return [f"vsleep sleep_source 0 pwl(0 0 {rise_ns}n 0 {rise_ns + 0.1}n {{vdd}})",
            f"xsleep sleep_source sleep_global vdd {ground} sleep_drive"]


def reference_deck(settings, code, vgnd_start, wave_file, stop_ns=120):
    """The whole circuit on transistors through one wake-up at a static code."""
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    probes = "v(sleep_global) v(xdut.sl) v(vgnd) v(vss) v(phase3)"
    lines = [f"* censlew model reference: code {code}, VGND from {vgnd_start:.4g} V"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}",
        "rboard vss board 1",
        "lboard board 0 0.5n",
        *sleep_source(ground="vss"),
    ]
    lines += [f"vlevel{bit} level{bit} 0 {{vdd*{value}}}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines += [
        "xcode level3 level2 level1 level0 code3 code2 code1 code0 vdd vss code_tie",
        "xdut vdd vdd vss vgnd sleep_global code3 code2 code1 code0 phase3 censlew",
        "xdomain vdd vss vgnd sleep_global vdd vss vdd gated_domain",
        f".ic v(vgnd)={vgnd_start:.6g}",
        f".tran 0.02n {stop_ns}n",
    ]
    lines += control(["run", f"wrdata {wave_file} {probes}"], probes.split())
    return "\n".join(lines) + "\n"


def phase_deck(settings):
    """Phase 1 and the phase-2 ramp at code 8 with VGND held at VDD."""
    lines = ["* censlew model block: phase 1 and the phase-2 ramp"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}", *sleep_source(),
        "xcode vdd 0 0 0 code3 code2 code1 code0 vdd 0 code_tie",
        "xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator",
        "xswitch sl vgnd 0 switch_array",
        "vvgnd vgnd 0 {vdd}",
        ".tran 0.01n 30n",
    ]
    lines += control([
        "run",
        "let half = 0.5 * v(vdd)[0]",
        "meas tran t_sg when v(sleep_global)=$&half rise=1",
        "meas tran t_p1_on when v(xmodulator.p1_g)=$&half fall=1",
        "meas tran t_p1_off when v(xmodulator.p1_g)=$&half rise=1",
        "meas tran t_p2_on when v(xmodulator.p2en_g)=$&half fall=1",
        "meas tran sl_stop find v(sl) at=t_p1_off",
        "let sl_low = 0.2 * sl_stop",
        "let sl_high = 0.8 * sl_stop",
        "meas tran t_low when v(sl)=$&sl_low rise=1",
        "meas tran t_high when v(sl)=$&sl_high rise=1",
        f"let t_ramp_a = t_p2_on + {RAMP_NS[0]}n",
        f"let t_ramp_b = t_p2_on + {RAMP_NS[1]}n",
        "meas tran sl_ramp_a find v(sl) at=$&t_ramp_a",
        "meas tran sl_ramp_b find v(sl) at=$&t_ramp_b",
        "let p1_on_ns = (t_p1_on - t_sg) * 1e9",
        "let p1_off_ns = (t_p1_off - t_sg) * 1e9",
        "let p2_on_ns = (t_p2_on - t_sg) * 1e9",
        "let p1_rate_v_per_ns = 0.6 * sl_stop / ((t_high - t_low) * 1e9)",
        "let p1_start_ns = (t_low - t_sg) * 1e9 - 0.2 * sl_stop / p1_rate_v_per_ns",
        "let stop_v = sl_stop",
        "let ramp_sl_v = sl_ramp_a",
        f"let ramp_v_per_ns = (sl_ramp_b - sl_ramp_a) / {RAMP_NS[1] - RAMP_NS[0]}",
        "print p1_on_ns p1_off_ns p2_on_ns p1_rate_v_per_ns p1_start_ns stop_v ramp_sl_v ramp_v_per_ns",
    ], ["v(vdd)", "v(sleep_global)", "v(sl)", "v(xmodulator.p1_g)", "v(xmodulator.p2en_g)"])
    return "\n".join(lines) + "\n"


def legs_sl(phase, level=None):
    """Sleep_Local of the legs deck: the phase-1 ramp to just past the stop level,
    so that the legs turn on as long after sleep_global as in a wake-up, then held
    there, or moved to a level well before the settled current is read."""
    start = WAKE_NS + phase["p1_start_ns"]
    stop = start + phase["stop_v"] / phase["p1_rate_v_per_ns"]
    held = phase["stop_v"] + STOP_MARGIN_V
    points = [0, 0, start, 0, stop + STOP_MARGIN_V / phase["p1_rate_v_per_ns"], held]
    if level is not None:
        move = WAKE_NS + phase["p2_on_ns"] + LEVEL_MOVE_NS
        points += [move, held, move + 1, level]
    return "[ " + " ".join(f"{value:.6g}" for value in [point * (1e-9 if k % 2 == 0 else 1)
                                                          for k, point in enumerate(points)]) + " ]"


def legs_deck(settings, phase):
    """Phase-2 current of every code into Sleep_Local held at each level, read once
    it has settled, and the charge beyond it as phase 2 starts."""
    stop_ns = WAKE_NS + phase["p2_on_ns"] + SETTLED_NS[1] + 4
    lines = ["* censlew model block: phase-2 leg current by code and level"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}", *sleep_source(),
        "vlevel3 level3 0 0", "vlevel2 level2 0 0", "vlevel1 level1 0 0", "vlevel0 level0 0 0",
        "xcode level3 level2 level1 level0 code3 code2 code1 code0 vdd 0 code_tie",
        "xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator",
        "xswitch sl vgnd 0 switch_array",
        "vsl sl 0 pwl(0 0 1n 0)",
        "vvgnd vgnd 0 {vdd}",
        f".tran 0.02n {stop_ns:.2f}n",
    ]
    settled = [
        "run",
        "let half = 0.5 * v(vdd)[0]",
        "meas tran t_p2 when v(xmodulator.p2en_g)=$&half fall=1",
        f"let t_a = t_p2 + {SETTLED_NS[0]}n",
        f"let t_b = t_p2 + {SETTLED_NS[1]}n",
        "meas tran i_leg avg i(vsl) from=$&t_a to=$&t_b",
    ]
    body = []
    for code in range(16):
        # Sleep_Local held past the stop level: the charge beyond the settled current
        # from the legs turning on to the settled window, and its first moment
        body += [f"alter @vsl[pwl] = {legs_sl(phase)}"]
        body += [f"alter vlevel{bit} dc = {settings['vdd'] * ((code >> bit) & 1)}" for bit in range(4)]
        body += settled + [
            "let excess = i(vsl) - i_leg",
            "let moment = (time - t_p2) * excess",
            "meas tran q_on integ excess from=$&t_p2 to=$&t_a",
            "meas tran m_on integ moment from=$&t_p2 to=$&t_a",
            f"let leg_{code}_injection_fc = q_on * 1e15",
            f"let leg_{code}_moment_fc_ns = m_on * 1e24",
            f"print leg_{code}_injection_fc leg_{code}_moment_fc_ns",
        ]
        if code == 8:
            # the current while the phase deck reads the ramp of Sleep_Local
            body += [
                f"let t_r0 = t_p2 + {RAMP_NS[0]}n",
                f"let t_r1 = t_p2 + {RAMP_NS[1]}n",
                "meas tran i_ramp avg i(vsl) from=$&t_r0 to=$&t_r1",
                "let leg_ramp_ua = i_ramp * 1e6",
                "print leg_ramp_ua",
            ]
        body.append("destroy all")
    for level_index, level in enumerate(LEG_LEVELS):
        for code in range(16):
            body += [f"alter @vsl[pwl] = {legs_sl(phase, level)}"]
            body += [f"alter vlevel{bit} dc = {settings['vdd'] * ((code >> bit) & 1)}" for bit in range(4)]
            body += settled + [
                f"let leg_{level_index}_{code}_ua = i_leg * 1e6",
                f"print leg_{level_index}_{code}_ua",
            ]
            if code == 15 and level_index == 1:
                body += [
                    "let i_half = 0.5 * i_leg",
                    "let i_ninety = 0.9 * i_leg",
                    "meas tran t_half when i(vsl)=$&i_half rise=1 from=$&t_p2",
                    "meas tran t_ninety when i(vsl)=$&i_ninety rise=1 from=$&t_p2",
                    "let leg_half_ns = (t_half - t_p2) * 1e9",
                    "let leg_ninety_ns = (t_ninety - t_p2) * 1e9",
                    "print leg_half_ns leg_ninety_ns",
                ]
            body.append("destroy all")
    lines += control(body, ["v(vdd)", "v(xmodulator.p2en_g)", "i(vsl)"])
    return "\n".join(lines) + "\n"


def trip_deck(settings, stop_v, rate, hold_fraction):
    """p3sense trip with VGND held at 0 and Sleep_Local ramped from the stop level, then P3."""
    vdd = settings["vdd"]
    hold = hold_fraction * vdd
    ramp_start = WAKE_NS + 5
    ramp_end = ramp_start + (hold - stop_v) / rate
    stop_ns = ramp_end + 8
    lines = [f"* censlew model block: phase-3 trip at {rate} V/ns and P3 at {hold:.3f} V"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}", *sleep_source(),
        "xcode vdd 0 0 0 code3 code2 code1 code0 vdd 0 code_tie",
        "xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator",
        "xswitch sl vgnd 0 switch_array",
        f"vsl sl 0 pwl(0 0 {WAKE_NS + 0.1}n 0 {WAKE_NS + 2.1}n {stop_v:.4f} {ramp_start}n {stop_v:.4f} "
        f"{ramp_end:.4f}n {hold:.4f})",
        "vvgnd vgnd 0 0",
        f".tran 0.01n {stop_ns:.2f}n",
    ]
    lines += control([
        "run",
        "let half = 0.5 * v(vdd)[0]",
        "meas tran t_flag when v(phase3)=$&half rise=1",
        "meas tran sl_flag find v(sl) at=t_flag",
        f"let t_end = {stop_ns:.2f}e-9",
        "let t_settled = t_end - 2n",
        "meas tran i_final avg i(vsl) from=$&t_settled to=$&t_end",
        "let i_half = 0.5 * i_final",
        "meas tran t_strong when i(vsl)=$&i_half cross=last",
        # P3A alone, in the nanosecond before P3B turns on
        "let t_a0 = t_strong - 1.2n",
        "let t_a1 = t_strong - 0.4n",
        "meas tran i_first avg i(vsl) from=$&t_a0 to=$&t_a1",
        "let i_half_first = 0.5 * i_first",
        "meas tran t_first when i(vsl)=$&i_half_first rise=1 from=$&t_flag",
        "let p3_first_ns = (t_first - t_flag) * 1e9",
        "let i_p3_ua = i_final * 1e6",
        "let i_p3_first_ua = i_first * 1e6",
        "let trip_v = sl_flag",
        f"let ramp_end_ns = {ramp_end:.4f}",
        "let flag_ns = t_flag * 1e9",
        "let p3_strong_ns = (t_strong - t_flag) * 1e9",
        "print trip_v flag_ns ramp_end_ns i_p3_ua i_p3_first_ua p3_first_ns p3_strong_ns",
    ], ["v(vdd)", "v(phase3)", "v(sl)", "i(vsl)"])
    return "\n".join(lines) + "\n"


def switch_deck(settings):
    """Drain current and gate charge of the switch array."""
    vdd = settings["vdd"]
    lines = ["* censlew model block: switch drain current and gate charge"] + preamble(settings) + [
        "vgate gate 0 0", "vdrain drain 0 0",
        "xswitch gate drain 0 switch_array",
        "vgate_sat gate_sat 0 pwl(0 0 20n {vdd})", "vdrain_sat drain_sat 0 {vdd}",
        "xsat gate_sat drain_sat 0 switch_array",
        "vgate_on gate_on 0 pwl(0 0 20n {vdd})", "vdrain_on drain_on 0 0",
        "xon gate_on drain_on 0 switch_array",
        ".tran 0.02n 21n",
    ]
    body = [
        f"dc vgate 0 {vdd:.4f} {GATE_STEP} vdrain 0 {vdd:.4f} {vdd / DRAIN_STEPS:.6f}",
        "wrdata switch_dc.txt i(vdrain)",
        "tran 0.02n 21n",
        "let q_sat = -integ(i(vgate_sat))",
        "let q_on = -integ(i(vgate_on))",
        "meas tran qg_sat_pc find q_sat at=20n",
        "print qg_sat_pc",
        "wrdata switch_charge.txt v(gate_sat) q_sat q_on",
    ]
    lines += control(body, ["i(vdrain)", "v(gate_sat)", "i(vgate_sat)", "i(vgate_on)"])
    return "\n".join(lines) + "\n"


def miller_deck(settings, gate_v):
    """Gate-drain charge with Sleep_Local held at the plateau and VGND ramped down, phase 2 on."""
    fall_start = WAKE_NS + MILLER_START_NS
    lines = ["* censlew model block: gate-drain charge at the plateau"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}", *sleep_source(),
        "xcode vdd 0 0 0 code3 code2 code1 code0 vdd 0 code_tie",
        "xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator",
        "xswitch sl vgnd 0 switch_array",
        f"vsl sl 0 {gate_v:.4f}",
        f"vvgnd vgnd 0 pwl(0 {{vdd}} {fall_start}n {{vdd}} {fall_start + MILLER_NS}n 0)",
        f".tran 0.01n {fall_start + MILLER_NS + 1}n",
    ]
    lines += control([
        "run",
        f"meas tran i_legs avg i(vsl) from={fall_start - 3}n to={fall_start}n",
        "let q_gate = integ(i(vsl) - i_legs)",
        f"meas tran qgd_pc find q_gate at={fall_start + MILLER_NS}n",
        f"meas tran phase3_peak max v(phase3) from=0 to={fall_start + MILLER_NS}n",
        "print qgd_pc phase3_peak",
        "wrdata miller.txt v(vgnd) q_gate",
    ], ["v(vgnd)", "i(vsl)", "v(phase3)"])
    return "\n".join(lines) + "\n"


def domain_deck(settings):
    """Charge of the gated domain from VDD to 0, and its return path in sleep."""
    lines = ["* censlew model block: domain capacitance and return"] + preamble(settings) + [
        "vsupply vdd 0 {vdd}",
        "vsleep sleep_source 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)",
        "xsleep sleep_source sleep_global vdd 0 sleep_drive",
        "vvgnd vgnd 0 pwl(0 {vdd} 2n {vdd} 22n 0)",
        "xdomain vdd 0 vgnd sleep_global vdd 0 vdd gated_domain",
        ".tran 0.02n 40n",
    ]
    lines += control([
        "run",
        "meas tran q_domain integ i(vvgnd) from=2n to=24n",
        "meas tran i_return avg i(vvgnd) from=35n to=40n",
        "let c_domain_pf = q_domain / v(vdd)[0] * 1e12",
        "let r_return_ohm = v(vdd)[0] / abs(i_return)",
        "print c_domain_pf r_return_ohm",
    ], ["v(vdd)", "i(vvgnd)"])
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, expect):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    run_ngspice(deck, log, deck)
    found = figures(log)
    missing = [key for key in expect if key not in found]
    if missing:
        raise BenchError(f"{name}: no value for {' '.join(missing)}, see {log}")
    return found


def switch_grid(folder, vdd):
    """Gate, drain and drain current of every point of the switch deck's DC grid."""
    gate, current = model_fit.read_sweep(folder / "switch_dc.txt", "i(vdrain)")
    return gate, model_fit.drain_grid(gate, vdd, GATE_STEP, DRAIN_STEPS), -current


def plateau_gate(gate, drain, current, vdd):
    """Gate voltage at which the switch carries the plateau current with VDD/2 across it."""
    column = np.isclose(drain, round(DRAIN_STEPS / 2) * vdd / DRAIN_STEPS)
    return model_fit.level_for(PLATEAU_A, gate[column], current[column])


def gate_drain_capacitance(folder, vdd):
    """C_gd of switch and core at each drain step of the grid, from the charge against VGND."""
    data = measure.read_wrdata(folder / "miller.txt", ["v(vgnd)", "q_gate"])
    fall_start = (WAKE_NS + MILLER_START_NS) * 1e-9
    falling = (data["time"] > fall_start + 0.05e-9) & (data["time"] < fall_start + (MILLER_NS - 0.05) * 1e-9)
    steps = np.arange(DRAIN_STEPS + 1) * vdd / DRAIN_STEPS
    capacitance = model_fit.slope_at(steps, data["v(vgnd)"][falling], data["q_gate"][falling],
                                     0.5 * vdd / DRAIN_STEPS)
    if np.any(capacitance <= 0):
        raise BenchError(f"gate-drain capacitance not positive at every step: {capacitance}")
    return capacitance


def charge_step(folder, vdd):
    """Extra gate capacitance of the switch above VDD/2 with its drain at 0 against VDD."""
    data = measure.read_wrdata(folder / "switch_charge.txt", ["v(gate_sat)", "q_sat", "q_on"])
    gate = data["v(gate_sat)"]
    rising = data["time"] <= 20e-9
    middle = [0.75 * vdd]
    on = model_fit.slope_at(middle, gate[rising], data["q_on"][rising], 0.25 * vdd)[0]
    saturated = model_fit.slope_at(middle, gate[rising], data["q_sat"][rising], 0.25 * vdd)[0]
    return on - saturated


def injection_ns(legs):
    """Length of the even spread with the charge and the centroid of the injections."""
    try:
        return model_fit.even_spread([legs[f"leg_{code}_injection_fc"] for code in range(16)],
                                     [legs[f"leg_{code}_moment_fc_ns"] for code in range(16)])
    except MeasureError as error:
        raise BenchError(f"injection: {error}") from None


def parameters(settings, folder, phase, legs, trips, switch, domain):
    """Model parameters at the corner from the block decks."""
    vdd = settings["vdd"]
    leg_ua = [legs[f"leg_{level}_{code}_ua"] for level in range(3) for code in range(16)]
    # the current of the same window after the legs turn on, with Sleep_Local held near
    # the stop level: the legs are still overdriven there, so the settled current
    # would read Sleep_Local's capacitance low
    ramp_current = legs["leg_ramp_ua"] * 1e-6
    if phase["ramp_v_per_ns"] <= 0:
        raise BenchError(f"Sleep_Local does not rise in phase 2 ({phase['ramp_v_per_ns']:g} V/ns)")
    c_sl_sat = ramp_current / (phase["ramp_v_per_ns"] * 1e9)
    gate, drain, current = switch_grid(folder, vdd)
    c_gd = gate_drain_capacitance(folder, vdd)
    low, high = trips
    p3_g, p3_isat = model_fit.saturating_conductance(
        (vdd - low["hold"], low["i_p3_ua"] * 1e-6), (vdd - high["hold"], high["i_p3_ua"] * 1e-6))
    trip_v, trip_delay = model_fit.line((low["rate"], low["trip_v"]), (high["rate"], high["trip_v"]))
    params = {
        "vdd": vdd,
        "temp_c": settings["temp"],
        "p1_start_ns": phase["p1_start_ns"],
        "p1_rate": phase["p1_rate_v_per_ns"],
        "p1_off_ns": phase["p1_off_ns"],
        "stop_v": phase["stop_v"],
        "p2_on_ns": phase["p2_on_ns"] + legs["leg_half_ns"],
        "injection_ns": injection_ns(legs),
        "c_sl_sat": c_sl_sat,
        "c_sl_on": c_sl_sat + charge_step(folder, vdd),
        "c_gd_sat": c_gd[-1],
        "c_domain": domain["c_domain_pf"] * 1e-12,
        "return_ohm": domain["r_return_ohm"],
        "sw_gate_step": GATE_STEP,
        "sw_drain_step": vdd / DRAIN_STEPS,
        "p3_g": p3_g,
        "p3_isat": p3_isat,
        "p3_first": low["i_p3_first_ua"] * 1e-6,
        "p3_first_ns": low["p3_first_ns"],
        "p3_strong_ns": low["p3_strong_ns"],
        "trip_v": trip_v,
        "trip_delay_ns": trip_delay,
    }
    injection_fc = [legs[f"leg_{code}_injection_fc"] for code in range(16)]
    return params, leg_ua, injection_fc, current, c_gd


def params_file(params, leg_ua, injection_fc, switch_id, c_gd, corner_name):
    """The parameters as SystemVerilog declarations for the model."""
    lines = [f"// Generated by benches/model.py from the block decks at {corner_name}; do not edit."]
    lines += [f"real {name} = {value:.6g};" for name, value in params.items()]
    lines.append("real leg_level[0:2] = '{" + ", ".join(f"{level:.6g}" for level in LEG_LEVELS) + "};")
    lines.append("real leg_ua[0:47] = '{" + ", ".join(f"{value:.6g}" for value in leg_ua) + "};")
    lines.append("real injection_fc[0:15] = '{" + ", ".join(f"{value:.6g}" for value in injection_fc) + "};")
    gate_points = len(switch_id) // (DRAIN_STEPS + 1)
    lines.append(f"int sw_gate_points = {gate_points};")
    lines.append(f"real c_gd_step[0:{DRAIN_STEPS}] = '{{" + ", ".join(f"{value:.6g}" for value in c_gd) + "};")
    lines.append(f"int sw_drain_points = {DRAIN_STEPS + 1};")
    lines.append(f"real sw_id[0:{len(switch_id) - 1}] = '{{" + ", ".join(f"{value:.6g}" for value in switch_id) + "};")
    return "\n".join(lines) + "\n"


MODEL_LINE = re.compile(r"^model code (\d+) vgnd_start ([-+\d.eE]+) flag_ns ([-+\d.eE]+) "
                        r"wake_ns ([-+\d.eE]+) bounce_mv ([-+\d.eE]+)$")


def run_model(folder, levels):
    """Compile and run the model over every code and starting level of VGND."""
    vvp = folder / "model_grid.vvp"
    compile_log = folder / "model_compile.log"
    with open(compile_log, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-Wall", f'-DCENSLEW_PARAMS="params.svh"', "-I", str(folder),
             "-o", str(vvp), str(ROOT / "model/censlew_model.sv"), str(ROOT / "model/model_grid_tb.sv")],
            stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise BenchError(f"model does not compile, see {compile_log}")
    run_log = folder / "model_grid.log"
    with open(run_log, "w") as log:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+levels={levels}"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise BenchError(f"model run failed (exit {result.returncode}), see {run_log}")
    grid = {}
    for line in run_log.read_text().splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            code, start, flag, wake, bounce = match.groups()
            grid[(int(code), round(float(start), 4))] = (float(flag), float(wake), float(bounce))
        elif line.startswith("model "):
            raise BenchError(f"model line not understood: {line}")
    if len(grid) != 16 * levels:
        raise BenchError(f"model gave {len(grid)} points, expected {16 * levels}, see {run_log}")
    return grid


def reference(settings, folder, code, vgnd_start):
    """Flag, wake-up time and bounce of one transistor wake-up, in ns and mV."""
    name = f"reference_code{code}_vgnd{vgnd_start:.3f}".replace(".", "p")
    waves_path = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(reference_deck(settings, code, vgnd_start, waves_path.name))
    run_ngspice(deck, folder / f"{name}.log", waves_path)
    waves = measure.read_wrdata(waves_path, ["v(sleep_global)", "v(xdut.sl)", "v(vgnd)", "v(vss)", "v(phase3)"])
    t = waves["time"]
    vdd = settings["vdd"]
    flag = measure.flag_time(t, waves["v(sleep_global)"], waves["v(phase3)"], vdd)
    wake = measure.wake_time(t, waves["v(sleep_global)"], waves["v(xdut.sl)"], waves["v(vgnd)"], vdd)
    bounce = measure.peak_abs(t, waves["v(vss)"], 0, t[-1])
    return flag * 1e9, wake * 1e9, bounce * 1e3


def main():
    settings = corner()
    levels = int(float(os.environ.get("SIGNOFF_LEVELS", "4")))
    if levels < 4:
        fail(f"at least four starting levels of VGND are needed, not {levels}")
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settings["vdd"]
    start = time.monotonic()
    try:
        phase = run_deck(folder, "phase", phase_deck(settings),
                         ["p1_start_ns", "p1_rate_v_per_ns", "p1_off_ns", "p2_on_ns", "stop_v",
                          "ramp_sl_v", "ramp_v_per_ns"])
        trips = []
        for rate, fraction in TRIP_RAMPS:
            trip = run_deck(folder, f"trip_{int(rate * 1000)}", trip_deck(settings, phase["stop_v"], rate, fraction),
                            ["trip_v", "flag_ns", "ramp_end_ns", "i_p3_ua", "i_p3_first_ua", "p3_first_ns",
                             "p3_strong_ns"])
            if trip["flag_ns"] >= trip["ramp_end_ns"]:
                raise BenchError(f"p3sense trips only after Sleep_Local stops at {fraction * vdd:.3f} V")
            # The P3A figures of the slow ramp alone feed the model. On the fast ramp P3B
            # can turn on within a nanosecond of the ramp's end, and its P3A window then
            # reads the current that charges the switch gate along the ramp.
            if not trips and (trip["i_p3_first_ua"] <= 0 or trip["p3_first_ns"] >= trip["p3_strong_ns"]):
                raise BenchError(f"P3A does not conduct before P3B at {fraction * vdd:.3f} V")
            trip.update(hold=fraction * vdd, rate=rate)
            trips.append(trip)
        run_deck(folder, "switch", switch_deck(settings), ["qg_sat_pc"])
        gate_v = plateau_gate(*switch_grid(folder, vdd), vdd)
        switch = run_deck(folder, "miller", miller_deck(settings, gate_v), ["qgd_pc", "phase3_peak"])
        if switch["phase3_peak"] > 0.5 * vdd:
            raise BenchError("phase 3 started while VGND was ramped down with Sleep_Local held")
        domain = run_deck(folder, "domain", domain_deck(settings), ["c_domain_pf", "r_return_ohm"])
        legs = run_deck(folder, "legs", legs_deck(settings, phase),
                        ["leg_half_ns", "leg_ramp_ua"] + [f"leg_{level}_{code}_ua" for level in range(3) for code in range(16)]
                        + [f"leg_{code}_injection_fc" for code in range(16)]
                        + [f"leg_{code}_moment_fc_ns" for code in range(16)])
        params, leg_ua, injection_fc, switch_id, c_gd = parameters(settings, folder, phase, legs, trips, switch, domain)
        (folder / "params.svh").write_text(params_file(params, leg_ua, injection_fc, switch_id, c_gd, settings["name"]))
        grid = run_model(folder, levels)

        pairs = []
        grid_levels = sorted({level for _, level in grid})
        for code, fraction in REFERENCE_POINTS:
            # the starting level of the grid nearest the point, so that any
            # number of levels holds the transistor points
            vgnd_start = min(grid_levels, key=lambda level: abs(level - vdd * fraction))
            model_flag, model_wake, model_bounce = grid[(code, vgnd_start)]
            flag, wake, bounce = reference(settings, folder, code, vgnd_start)
            pairs.append((model_wake, wake))
            print(f"code {code:2d}, VGND from {vgnd_start:.3f} V: wake-up {wake:.2f} ns on transistors, "
                  f"{model_wake:.2f} ns from the model; flag {flag:.2f} against {model_flag:.2f} ns; "
                  f"bounce {bounce:.2f} against {model_bounce:.2f} mV")
        error = model_fit.worst_error_pct(pairs)
    except (BenchError, measure.MeasureError) as error_text:
        fail(str(error_text))

    for name, value in params.items():
        print(f"parameter {name} = {value:.5g} (block decks)")
    print("model table: code, VGND start (V), flag (ns), wake-up (ns), bounce (mV)")
    for (code, vgnd_start), (flag, wake, bounce) in sorted(grid.items(), key=lambda item: (-item[0][1], item[0][0])):
        print(f"model {code:2d} {vgnd_start:.3f} {flag:7.2f} {wake:7.2f} {bounce:6.2f}")
    for code in (0, 8, 15):
        print(f"model_wake_ns_code{code} = {grid[(code, round(vdd, 4))][1]:.4g}")
        print(f"model_flag_ns_code{code} = {grid[(code, round(vdd, 4))][0]:.4g}")
    print(f"block_i_leg_code0_ua = {leg_ua[16]:.4g}")
    print(f"block_i_leg_code15_ua = {leg_ua[31]:.4g}")
    print(f"block_stop_v = {params['stop_v']:.4g}")
    print(f"block_trip_v = {params['trip_v']:.4g}")
    print(f"block_trip_delay_ns = {params['trip_delay_ns']:.4g}")
    print(f"model bench took {time.monotonic() - start:.0f} s at {settings['name']}")
    print(f"wake_error_pct = {error:.4g}")


if __name__ == "__main__":
    main()
