#!/usr/bin/env python3
"""Model bench: block runs, the model, then the transistors' bandwidth."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from atrpga import model  # noqa: E402

BW_DECK = ROOT / "benches" / "bw.sp"
FRONT = ROOT / "benches" / "atrpga_bench_model.spi"
NETWORKS = ROOT / "benches" / "model_networks.spi"
LOW_VDD = ROOT / "benches" / "op_low_vdd.spi"

# Two parts of the bw deck, two of the op-amps' runs, the networks and the noise run share four
# ngspice processes.
BW_PARTS = [(0, 8), (8, 15)]
PROCESSES = int(os.environ.get("MODEL_PROCESSES", "4"))
BLOCK_SWEEP = "dec 10 1k 1g"
# input sweep of each side for the DC transfer, beyond the input of 0.4 Vppd out at every corner, in
# three steps: every DC point costs a gmin stepping, and three fit the odd polynomial. The
# differential input is twice the sweep.
HD3_SWEEPS = {14: 0.021, 0: 0.55}
HD3_POINTS = 3
NOISE_BAND = "lin 5 0.99meg 1.01meg 1"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def inlined(text):
    """The deck with its .include lines of benches/ and spice/ replaced by the files' text."""
    def replace(match):
        return inlined((ROOT / match.group(1)).read_text())
    return re.sub(r"^\.include ((?:benches|spice)/\S+)$", replace, text, flags=re.M)


def bw_part(header, netlist, first, stop):
    """benches/bw.sp for codes first to stop - 1, as the bw bench runs it."""
    lines = BW_DECK.read_text().splitlines()
    body = inlined("\n".join(lines[1:]))
    body, count = re.subn(r"^let code = 0\nwhile code < 15$", f"let code = {first}\nwhile code < {stop}",
                          body, flags=re.M)
    if count != 1:
        raise SystemExit(f"model: {BW_DECK} has no code loop to split")
    return "\n".join([f"{lines[0]}, codes {first} to {stop - 1}", f".include {header}",
                      f".include {netlist}", body, ""])


def code_lines(code, vdd, pins=True, copies=False):
    """alter lines for the IP's code pins or the network copies' select lines."""
    coarse, fine = model.split_code(code)
    lines = [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)] if pins else []
    if copies:
        lines += [f"alter vntc{group} dc = {vdd if on else 0}"
                  for group, on in enumerate(model.coarse_groups_on(coarse))]
        lines += [f"alter vntf{group} dc = {vdd if on else 0}"
                  for group, on in enumerate(model.fine_groups_on(fine))]
    return lines


STAGE_VECTORS = {
    1: "v(xdut_g1p) v(xdut_g1n) v(xdut_x1p) v(xdut_x1n) v(xdut_k1p) v(xdut_k1n) v(xdut_o1p) v(xdut_o1n) "
       "i(vg1p) i(vg1n)",
    2: "v(xdut_g2p) v(xdut_g2n) v(xdut_x2p) v(xdut_x2n) v(xdut_k2p) v(xdut_k2n) v(outp) v(outn) "
       "i(vg2p) i(vg2n)",
}
NETWORK_VECTORS = ("i(vncoxp) i(vncoxn) i(vncxxp) i(vncxxn) i(vncxip) i(vncxin) "
                   "i(vnfoxp) i(vnfoxn) i(vnfxxp) i(vnfxxn) i(vnfxip) i(vnfxin)")


def ip_deck(title, header, netlist, control, klu=True):
    """The IP on the model's front, differential input around the source common mode."""
    return "\n".join([
        f"atrpga model: {title}", f".include {header}", f".include {netlist}", inlined(FRONT.read_text()),
        "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", inlined((ROOT / "benches" / "codes.spi").read_text()),
        "vinp sp cm dc 0", "einn sn cm sp cm -1", "", ".option klu" if klu else "",
        ".control", "set num_threads=1", inlined(LOW_VDD.read_text()).strip(), *control, ".endc", ".end", ""])


def stage_deck(header, netlist, vdd, stage):
    """Each op-amp's loaded gain, gate and sink at its codes by injection at its gates; the fine
    stage's deck adds the closed-loop DC transfer for the distortion."""
    codes = model.COARSE_RUN_CODES if stage == 1 else model.FINE_RUN_CODES
    control = [f"save {STAGE_VECTORS[stage]}", f"alter vg{stage}p acmag = 0.5", f"alter vg{stage}n acmag = 0.5"]
    for code in codes:
        control += code_lines(code, vdd)
        control += [f"ac {BLOCK_SWEEP}", f"write model_s{stage}_g{code}.raw {STAGE_VECTORS[stage]}", "destroy all"]
    if stage == 2:
        control += [f"alter vg{stage}p acmag = 0", f"alter vg{stage}n acmag = 0", "save v(outp) v(outn)"]
        for code, top in model_sweeps():
            control += code_lines(code, vdd)
            step = top / HD3_POINTS
            control += [f"dc vinp 0 {top + step / 2:.6g} {step:.6g}", f"write model_dc_g{code}.raw v(outp) v(outn)",
                        "destroy all"]
    return ip_deck(f"op-amp {stage} runs", header, netlist, control)


def model_sweeps():
    return [(code, HD3_SWEEPS[code]) for code in model.HD3_CODES]


def noise_deck(header, netlist, vdd):
    """Sink currents and the op-amps' operating points, then each op-amp's gate-referred noise at 1 MHz."""
    control = code_lines(model.NOISE_CODE, vdd) + ["op"]
    for stage in (1, 2):
        control += [f"let model_sink_current_{stage} = (v(xdut_x{stage}p) - v(xdut_k{stage}p)) / 1",
                    f'echo "model_sink_current_{stage} = $&model_sink_current_{stage}"']
    control += model.operating_lines(Path(netlist).read_text())
    control += ["destroy all"]
    outputs = {1: "v(xdut_o1p,xdut_o1n)", 2: "v(outp,outn)"}
    for stage in (1, 2):
        control += [f"alter vg{stage}p acmag = 1", f"noise {outputs[stage]} vg{stage}p {NOISE_BAND}",
                    f"print all > model_noise_{stage}.txt", "destroy all", f"alter vg{stage}p acmag = 0"]
    # KLU breaks .noise, so this deck keeps the default solver.
    return ip_deck("noise runs", header, netlist, control, klu=False)


def network_deck(header, netlist, vdd):
    """Both networks' copies at each code of the op-amp runs."""
    control = ["set num_threads=1", f"save {NETWORK_VECTORS}"]
    for code in sorted(set(model.COARSE_RUN_CODES) | set(model.FINE_RUN_CODES)):
        control += code_lines(code, vdd, pins=False, copies=True)
        control += [f"ac {BLOCK_SWEEP}", f"write model_networks_g{code}.raw {NETWORK_VECTORS}", "destroy all"]
    return "\n".join(["atrpga model: network copies", f".include {header}", f".include {netlist}",
                      inlined(NETWORKS.read_text()), "vdd vdd 0 {vdd}", ".option klu", ".control", *control,
                      ".endc", ".end", ""])


def failure(text):
    found = re.search(r"^(Error\b.*|.*operating point failed.*|.*simulation\(s\) aborted.*|"
                      r".*[Tt]imestep too small.*|.*no such vector.*)$", text, re.M)
    return found.group(0) if found else None


def run_all(folder, decks):
    """Runs every deck, PROCESSES at a time; any failure fails the bench."""
    waiting, running, failed, start = list(decks), [], [], time.monotonic()
    while waiting or running:
        while waiting and len(running) < PROCESSES:
            name, text = waiting.pop(0)
            deck = folder / f"{name}.sp"
            deck.write_text(text)
            log = open(folder / f"{name}.log", "w")
            print(f"model: starting {name}", flush=True)
            running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT)))
        time.sleep(0.2)
        for entry in [entry for entry in running if entry[2].poll() is not None]:
            deck, log, process = entry
            running.remove(entry)
            log.close()
            trouble = failure(Path(log.name).read_text(errors="replace"))
            print(f"model: {deck.name} ended with {process.returncode} after {time.monotonic() - start:.0f} s",
                  flush=True)
            if process.returncode or trouble:
                failed.append(f"{deck.name}: " + (trouble or f"exit {process.returncode}"))
    return failed


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")

    # block runs and the transistors' .ac, side by side
    decks = [("model_stage1", stage_deck(header, netlist, vdd, 1)), ("model_stage2", stage_deck(header, netlist, vdd, 2))]
    decks += [(f"bw_c{first}_c{stop - 1}", bw_part(header, netlist, first, stop)) for first, stop in BW_PARTS]
    decks += [("model_networks", network_deck(header, netlist, vdd)), ("model_noise", noise_deck(header, netlist, vdd))]
    failed = run_all(folder, decks)
    if failed:
        for line in failed:
            print(f"model: {line}", file=sys.stderr)
        return 1

    # parameters, the model and the comparison
    try:
        parameters = model.parameters_from_runs(folder, vdd=vdd, temperature_c=temperature, corner=corner)
        (folder / "model_parameters.json").write_text(json.dumps(model.to_json(parameters), indent=1))
        print(f"model: parameters written to {folder / 'model_parameters.json'}", flush=True)
        report = model.report(parameters, model.simulated_bandwidths(folder))
    except (model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in report:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
