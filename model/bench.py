#!/usr/bin/env python3
"""Envelope model fitted at one corner and compared with the transistor chain at -55 dBm."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))

import amplitude  # noqa: E402
import envelope  # noqa: E402
import fit  # noqa: E402

# c1 as drawn (25 mim units of 37 by 37 um). only c1 r1 and c1 r2 reach the response, so the
# fitted resistors carry the corner's capacitance
C1_F = 68e-12

POWERS_DBM = (-61, -55, -49, -43, -37)
BAND_HZ = (1e3, 1e6)

# the chain's keying and fit window
KEYING_START_S = 2e-6
FIT_START_S = 4e-6
RUN_S = 14e-6
FRONTEND_S = 7e-6

# each band's chain runs at the coarsest step that make converge passes at tt, ss_cold and
# ff_hot at its carrier. the front end runs at the chain's step at 868 mhz, because
# trapezoidal integration overstates an off-resonance carrier as the step grows. at 433 mhz
# it runs at 240 ps, because at 480 ps the -61 dbm burst read 9.30 uv at ff_hot against
# 10.06 uv at 240 ps and 10.14 uv at 120 ps, and the fit refused the spurious expansion
BANDS = {
    "868": {"carrier": "868 mhz", "step_ps": 60, "frontend_step_ps": 60, "control": []},
    "433": {"carrier": "433.92 mhz", "step_ps": 480, "frontend_step_ps": 240,
            "control": [".control", "set band_433", ".endc"]},
}


class BenchError(Exception):
    pass


def need(figures, names, deck):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{deck}: {name} was not printed")
        values.append(value)
    return values


def check_listening(figures, deck):
    fs_max, ready = need(figures, ["seq_fs_max_v", "seq_ready_min_frac"], deck)
    if fs_max >= 0.1 or ready <= 0.9:
        raise BenchError(f"{deck}: the sequencer left the listening state (fs {fs_max:.3g} V, "
                         f"ready {ready:.3g} of vdd)")


def transistor_deck(title, header, netlist, body, band, lines=()):
    """The band's control block goes ahead of the body, because the body's include of
    benches/band.inc reads it."""
    return [title, f".include {header}", f".include {netlist}", *BANDS[band]["control"], *lines,
            f".include {ROOT / body}"]


def tran_line(band, stop_s, key="step_ps"):
    step = BANDS[band][key]
    return f".tran {step}p {stop_s * 1e6:g}u 0 {step}p"


def fit_corner(folder, header, netlist, band):
    """Runs the front-end and band-pass benches and returns the model's parameters."""
    front = envelope.run_deck(folder, "frontend", transistor_deck(
        f"ellwakerx front-end conversion at {BANDS[band]['carrier']}", header, netlist,
        "benches/frontend.inc", band, [tran_line(band, FRONTEND_S, "frontend_step_ps")]))
    check_listening(front, "frontend")
    (trim_code,) = need(front, ["trim_code"], "frontend")
    names = [f"drop_uv_m{-power}" for power in POWERS_DBM]
    drops = np.array(need(front, names, "frontend")) * 1e-6
    k_conv, p_comp = fit.fit_conversion(fit.available_power(POWERS_DBM), drops)

    stage_figures = envelope.run_deck(folder, "bandpass", transistor_deck(
        f"ellwakerx band-pass stage, {BANDS[band]['carrier']} band", header, netlist,
        "benches/bandpass.inc", band))
    check_listening(stage_figures, "bandpass")
    (v_out,) = need(stage_figures, ["out_dc_v"], "bandpass")
    frequency, gain, det_z = fit.read_bandpass(folder / "bandpass_ac.txt")
    inside = (frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)
    stage = fit.fit_bandpass(frequency[inside], gain[inside], C1_F)
    f_det = fit.fit_pole(frequency, det_z)

    return {"k_conv": k_conv, "p_comp": p_comp, "f_det": f_det, "r1": stage["r1"],
            "r2": stage["r2"], "c1": C1_F, "f_loop": stage["f_loop"], "q_loop": stage["q_loop"],
            "v_out": v_out}, {"drops": drops, "bandpass_rms": stage["rms_error"],
                              "trim_code": trim_code}


def run_model(folder, parameters):
    vpk = float(fit.source_amplitude(-55))
    source = f"venv env 0 pulse(0 {vpk:.9g} {KEYING_START_S} 50n 50n 3.95u 8u)"
    time, value = envelope.simulate(folder, "model", parameters, source, RUN_S, 5e-9)
    return amplitude.fit(time, value, start=FIT_START_S, reference=KEYING_START_S)[0]


def run_chain(folder, header, netlist, band):
    figures = envelope.run_deck(folder, "chain", transistor_deck(
        f"ellwakerx chain, -55 dbm ook at {BANDS[band]['carrier']}", header, netlist,
        "benches/chain.inc", band, [".param prf_dbm=-55", tran_line(band, RUN_S)]))
    check_listening(figures, "chain")
    (trim_code,) = need(figures, ["trim_code"], "chain")
    time, value = amplitude.read_waveform(folder / "chain_out.txt")
    return amplitude.fit(time, value, start=FIT_START_S, reference=KEYING_START_S)[0], trim_code


def write_parameters(path, parameters, band):
    lines = [f"band {band}\n"] + [f"{name} {value:.9g}\n" for name, value in parameters.items()]
    path.write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="fit the model, run no chain")
    parser.add_argument("--band", choices=sorted(BANDS), default="868",
                        help="carrier band in MHz (default 868)")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    if not envelope.OSDI.is_file():
        print(f"model: {envelope.OSDI} is missing (make model)", file=sys.stderr)
        return 1
    (folder / ".spiceinit").write_text(envelope.SPICEINIT)

    # one ngspice at a time, because the sign-off counts this bench as one job of its -j
    try:
        parameters, extra = fit_corner(folder, header, netlist, args.band)
        write_parameters(folder / "model_parameters.txt", parameters, args.band)
        model_v = run_model(folder, parameters)
        chain_v, chain_code = (None, None) if args.fit_only else run_chain(folder, header, netlist,
                                                                         args.band)
    except (BenchError, fit.FitError, amplitude.AmplitudeError, envelope.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {extra['trim_code']:.0f}")
    for power, drop in zip(POWERS_DBM, extra["drops"]):
        print(f"drop_uv_m{-power} = {drop * 1e6:.5g}")
    print(f"k_conv_uv_per_nw = {parameters['k_conv'] * 1e-3:.5g}")
    print(f"p_comp_nw = {parameters['p_comp'] * 1e9:.5g}")
    print(f"f_det_mhz = {parameters['f_det'] * 1e-6:.5g}")
    print(f"r1_kohm = {parameters['r1'] * 1e-3:.5g}")
    print(f"r2_kohm = {parameters['r2'] * 1e-3:.5g}")
    print(f"f_loop_mhz = {parameters['f_loop'] * 1e-6:.5g}")
    print(f"q_loop = {parameters['q_loop']:.4g}")
    print(f"bandpass_fit_rms = {extra['bandpass_rms']:.3g}")
    print(f"v_out = {parameters['v_out']:.5g}")
    print(f"model_uvp = {model_v * 1e6:.5g}")
    if chain_v is not None:
        print(f"chain_trim_code = {chain_code:.0f}")
        print(f"chain_uvp = {chain_v * 1e6:.5g}")
        print(f"error_db = {20 * math.log10(model_v / chain_v):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
