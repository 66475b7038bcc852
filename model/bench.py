import os
import re
import shutil
import subprocess
import sys

import numpy as np

from measure.common import MeasureError, read_vectors, run
from model import error, noise, psrr
from model.readers import nodeset_lines, operating_point, same_frequencies, vector

SAMPLES = 10
NOISE_BAND = (10.0, 100e3)
PSRR_BAND = (1e3, 10e6)

# the settings signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
optran 1 1 1 1u 5m 0
"""


def ngspice(folder, name, text):
    # $ROOT as signoff substitutes it in its own decks
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        printed = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", printed, re.MULTILINE):
        raise MeasureError(f"{log}: ngspice failed")
    return printed


def block_deck(folder, deck, root):
    with open(os.path.join(root, deck)) as handle:
        text = handle.read().replace("$ROOT", root)
    return ngspice(folder, os.path.basename(deck), text)


def prepare(folder, header, netlist):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    if os.path.abspath(netlist) != os.path.join(folder, "cells.spice"):
        shutil.copyfile(netlist, os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header)


def sample_header(header, seed):
    # the header of a mismatch sample differs from the nominal one in these two lines only
    if "MC_MM_SWITCH=0" not in header or not re.search(r"^\.option seed=\d+", header, re.MULTILINE):
        raise MeasureError("the corner's header has no mismatch switch or seed line")
    header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", header, flags=re.MULTILINE)


def macro_rejection(folder, root):
    # the macro's own psrr bench, with the header and netlist after its title line
    with open(os.path.join(root, "benches/psrr.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = f"{title}\n.include header.spice\n.include cells.spice\n{body}".replace("$ROOT", root)
    text = ngspice(folder, "macro_psrr.sp", deck)
    found = re.search(r"^psrr_1mhz_db\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError("the macro's psrr run printed no psrr_1mhz_db")
    return float(found.group(1))


def loop_nodesets(folder, root):
    # the loop's operating point with its ac holds opened, kept as nodesets for the ac runs
    block_deck(folder, "model/blocks/loop_op.sp", root)
    voltages = operating_point(os.path.join(folder, "loop_op.raw"))
    return nodeset_lines(voltages)


def closed_loop(block, where):
    # a block that fell to the pseudo-transient's open-loop state must fail, never give a
    # figure: the injector's output sits on vout through its 1 MH, and fb on vref within
    # a few sigma of the amplifier's offset (about 1 mV)
    if abs(block["vinj_dc"] - block["vout_dc"]) > 1e-3 or abs(block["fb_dc"] - block["vref_dc"]) > 10e-3:
        raise MeasureError(f"{where}: the loop block's operating point is not closed loop "
                           f"(vout {block['vout_dc']:.4f} V, injector {block['vinj_dc']:.4f} V, "
                           f"fb {block['fb_dc']:.4f} V, vref {block['vref_dc']:.4f} V)")


def loop_block(folder):
    def read(name):
        path = os.path.join(folder, name)
        return path, read_vectors(path)

    path_line, line = read("loop_line.dat")
    path_out, out = read("loop_out.dat")
    same_frequencies(line["scale"], out["scale"], folder)
    block = {
        "frequency": line["scale"],
        "line": vector(line, "y_sc", path_line),
        "sense_line": vector(line, "i_sense", path_line),
        "injected_line": vector(line, "i_inj", path_line),
        "output": vector(out, "y_out", path_out),
        "sense_output": vector(out, "i_sense", path_out),
    }
    path_op, op = read("loop_op.dat")
    for name in ("vout_dc", "fb_dc", "vref_dc", "vinj_dc", "gds_slice"):
        block[name] = float(vector(op, name, path_op)[0])
    closed_loop(block, folder)
    block["conductance"] = psrr.K * block["gds_slice"]
    block["gain"] = psrr.injector_gain(block["injected_line"], block["sense_line"])
    block["line_table"], block["op_table"] = (path_line, line), (path_op, op)
    return block


def transfer(block, capacitor, gain=None):
    gain = block["gain"] if gain is None else gain
    cancel_line = psrr.cancellation_admittance(gain, block["sense_line"])
    cancel_output = psrr.cancellation_admittance(gain, block["sense_output"])
    return psrr.line_transfer(block["line"], block["output"], capacitor, cancel_line, cancel_output)


def main(argv):
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header_path or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if os.environ.get("SIGNOFF_SEED"):
        raise MeasureError("the model bench draws its own mismatch samples and runs nominal only")
    with open(header_path) as handle:
        header = handle.read()

    # nominal blocks at this corner
    prepare(folder, header, netlist)
    nodesets = loop_nodesets(folder, root)
    with open(os.path.join(folder, "nodeset.spice"), "w") as handle:
        handle.write(nodesets)
    block_deck(folder, "model/blocks/loop.sp", root)
    block_deck(folder, "model/blocks/output_cap.sp", root)
    macro_1mhz = macro_rejection(folder, root)

    block = loop_block(folder)
    frequency = block["frequency"]
    cap_path = os.path.join(folder, "output_cap.dat")
    cap = read_vectors(cap_path)
    same_frequencies(frequency, cap["scale"], cap_path)
    capacitor = vector(cap, "y_cap", cap_path)
    open_path = os.path.join(folder, "loop_open.dat")
    opened = read_vectors(open_path)
    same_frequencies(frequency, opened["scale"], open_path)
    output_open = vector(opened, "y_open", open_path)

    # supply rejection, with and without the cancellation
    rejection = psrr.rejection_db(transfer(block, capacitor))
    loop_only = psrr.rejection_db(transfer(block, capacitor, gain=0 * block["gain"]))
    cancel_line = psrr.cancellation_admittance(block["gain"], block["sense_line"])
    ratio = psrr.cancellation_ratio(cancel_line, block["conductance"])
    gain_loop = psrr.loop_gain(block["output"], output_open, capacitor)
    psrr_1mhz = psrr.at_frequency(frequency, rejection, 1e6)

    band = (frequency >= PSRR_BAND[0] * (1 - 1e-9)) & (frequency <= PSRR_BAND[1] * (1 + 1e-9))
    np.savetxt(os.path.join(folder, "model_psrr.dat"), np.column_stack([frequency[band], rejection[band]]),
               header="frequency rejection_db", comments="", fmt="%.6e")

    # pass device at its operating point
    op_path, op = block["op_table"]
    gm_pass = psrr.K * float(vector(op, "gm_slice", op_path)[0])
    gds_pass = block["conductance"]

    # corners of the filter and of the coupling
    line_path, line = block["line_table"]
    gate = vector(line, "g_ripple", line_path)
    filtered = vector(line, "gf_ripple", line_path)
    corners = {}
    for name, response, reference in (("filter_corner_khz", filtered / gate, frequency[0]),
                                      ("coupling_corner_khz", block["gain"], 1e6)):
        try:
            corners[name] = psrr.corner_frequency(frequency, response, reference) / 1e3
        except MeasureError as reason:
            print(f"note: {name} not printed, {reason}", file=sys.stderr)

    # output noise from the loop block's noise currents
    noise_out = read_vectors(os.path.join(folder, "loop_noise_out.dat"))
    noise_inj = read_vectors(os.path.join(folder, "loop_noise_inj.dat"))
    noise_frequency = noise_out["scale"]
    same_frequencies(noise_frequency, noise_inj["scale"], "loop noise")
    count = len(noise_frequency)
    same_frequencies(noise_frequency, frequency[:count], "loop noise and ac")
    total = block["output"] + capacitor + psrr.cancellation_admittance(block["gain"], block["sense_output"])
    density = noise.output_noise_density(
        [vector(noise_out, "onoise_spectrum", "loop_noise_out.dat"),
         vector(noise_inj, "onoise_spectrum", "loop_noise_inj.dat")], total[:count])
    noise_rms = noise.integrated_noise(noise_frequency, density, *NOISE_BAND)

    # mismatch samples, each a loop block of its own
    at_1mhz = int(np.argmin(np.abs(frequency - 1e6)))
    if not np.isclose(frequency[at_1mhz], 1e6):
        raise MeasureError("the loop block's sweep has no point at 1 MHz")
    sample_rejection, sample_ratio, offsets, betas = [], [], [], []
    for seed in range(1, SAMPLES + 1):
        sample = os.path.join(folder, f"sample_{seed}")
        prepare(sample, sample_header(header, seed), netlist)
        with open(os.path.join(sample, "nodeset.spice"), "w") as handle:
            handle.write(nodesets)
        block_deck(sample, "model/blocks/loop_sample.sp", root)
        drawn = loop_block(sample)
        if not np.isclose(drawn["frequency"][0], 1e6):
            raise MeasureError(f"{sample}: expected one point at 1 MHz")
        sample_rejection.append(float(psrr.rejection_db(transfer(drawn, capacitor[at_1mhz]))[0]))
        drawn_cancel = psrr.cancellation_admittance(drawn["gain"], drawn["sense_line"])
        sample_ratio.append(complex(psrr.cancellation_ratio(drawn_cancel, drawn["conductance"])[0]))
        offsets.append(drawn["fb_dc"] - drawn["vref_dc"])
        betas.append(drawn["fb_dc"] / drawn["vout_dc"])
    np.savetxt(os.path.join(folder, "model_samples.dat"),
               np.column_stack([np.arange(1, SAMPLES + 1), np.real(sample_ratio), np.imag(sample_ratio),
                                sample_rejection, offsets, betas]),
               header="seed ratio_real ratio_imag psrr_1mhz_db offset_v beta", comments="", fmt="%.8e")
    nominal = {name: block[name][at_1mhz] for name in ("line", "output", "sense_line", "sense_output", "gain")}
    nominal["capacitor"] = capacitor[at_1mhz]
    nominal["conductance"] = complex(block["conductance"])
    columns = [frequency[at_1mhz]] + [part for value in nominal.values() for part in (value.real, value.imag)]
    names = ["frequency"] + [f"{name}_{part}" for name in nominal for part in ("real", "imag")]
    np.savetxt(os.path.join(folder, "model_nominal.dat"), [columns], header=" ".join(names), comments="",
               fmt="%.10e")

    # output error before trim
    offset = block["fb_dc"] - block["vref_dc"]
    beta = block["fb_dc"] / block["vout_dc"]
    error_mean = error.output_error(offset, beta)
    error_sigma = error.output_error_sigma(error.sample_sigma(offsets), error.sample_sigma(betas), beta)

    figures = {
        "psrr_1mhz_db": psrr_1mhz,
        "psrr_10khz_db": psrr.at_frequency(frequency, rejection, 1e4),
        "macro_psrr_1mhz_db": macro_1mhz,
        "psrr_error_db": abs(psrr_1mhz - macro_1mhz),
        "loop_only_psrr_1mhz_db": psrr.at_frequency(frequency, loop_only, 1e6),
        "loop_gain_10khz_db": 20 * np.log10(np.abs(psrr.at_frequency(frequency, gain_loop, 1e4))),
        "loop_gain_1mhz_db": 20 * np.log10(np.abs(psrr.at_frequency(frequency, gain_loop, 1e6))),
        "gm_pass_ms": 1e3 * gm_pass,
        "gds_pass_ms": 1e3 * gds_pass,
        "c_out_pf": 1e12 * psrr.at_frequency(frequency, capacitor.imag / (2 * np.pi * frequency), 1e6),
        "cancellation_ratio_pct": 100 * abs(ratio[at_1mhz]),
        "cancellation_phase_deg": float(np.degrees(np.angle(ratio[at_1mhz]))),
        "injector_gain_error_pct": 100 * abs(block["gain"][at_1mhz] - 1),
        **corners,
        "psrr_1mhz_mismatch_min_db": min(sample_rejection),
        "cancellation_ratio_sigma_pct": 100 * np.std(np.abs(sample_ratio), ddof=1),
        "output_error_mean_pct": error_mean,
        "output_error_sigma_pct": error_sigma,
        "noise_uvrms": 1e6 * noise_rms,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
