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


def transistor_deck(title, header, netlist, body, params=()):
    return [title, f".include {header}", f".include {netlist}", *params, f".include {ROOT / body}"]


def fit_corner(folder, header, netlist):
    """Runs the front-end and band-pass benches and returns the model's parameters."""
    front = envelope.run_deck(folder, "frontend", transistor_deck(
        "ellwakerx front-end conversion", header, netlist, "benches/frontend.inc"))
    check_listening(front, "frontend")
    (trim_code,) = need(front, ["trim_code"], "frontend")
    names = [f"drop_uv_m{-power}" for power in POWERS_DBM]
    drops = np.array(need(front, names, "frontend")) * 1e-6
    k_conv, p_comp = fit.fit_conversion(fit.available_power(POWERS_DBM), drops)

    band = envelope.run_deck(folder, "bandpass", transistor_deck(
        "ellwakerx band-pass stage", header, netlist, "benches/bandpass.inc"))
    check_listening(band, "bandpass")
    (v_out,) = need(band, ["out_dc_v"], "bandpass")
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


def run_chain(folder, header, netlist):
    figures = envelope.run_deck(folder, "chain", transistor_deck(
        "ellwakerx chain, -55 dbm ook at 868 mhz", header, netlist, "benches/chain.inc",
        params=[".param prf_dbm=-55"]))
    check_listening(figures, "chain")
    (trim_code,) = need(figures, ["trim_code"], "chain")
    time, value = amplitude.read_waveform(folder / "chain_out.txt")
    return amplitude.fit(time, value, start=FIT_START_S, reference=KEYING_START_S)[0], trim_code


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="fit the model, run no chain")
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
        parameters, extra = fit_corner(folder, header, netlist)
        write_parameters(folder / "model_parameters.txt", parameters)
        model_v = run_model(folder, parameters)
        chain_v, chain_code = (None, None) if args.fit_only else run_chain(folder, header, netlist)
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
