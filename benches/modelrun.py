#!/usr/bin/env python3
"""Model benches: block simulations at the run's corner and sample set the real-number model's
parameters, then the model converts a sine (sndr) or is compared with the transistors one
transfer at a time (agreement)."""

import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcrun  # noqa: E402
import modelmeas  # noqa: E402
import startstate  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", name) for name in ("cyclic_adc_model.sv", "cyclic_seq.sv")]

# kit capacitors of the core bench's MDACs: C1 in A, C3 in B, CF in the shared core, X's wires
CAPACITORS = {
    "c1p": "xma.xcp", "c1n": "xma.xcn", "c3p": "xmb.xcp", "c3n": "xmb.xcn",
    "cfp": "xmc.xcfp", "cfn": "xmc.xcfn", "wire_x": "xmc.xwxp", "wire_top": "xma.xwxp",
}

# the same capacitors in the sampling-noise deck (benches/model_sampling.sp), which every sample runs
SAMPLING_CAPACITORS = {
    "c1p": "xma.xcp", "c1n": "xma.xcn", "c3p": "xmb.xcp", "c3n": "xmb.xcn",
    "cfp": "xcore.xcfp", "cfn": "xcore.xcfn", "wire_x": "xcore.xwxp", "wire_top": "xma.xwxp",
}

# a -1 dBFS sine near Nyquist, coherent over the record
SAMPLES = 4096
CYCLES = 2047
AMPLITUDE_DBFS = -1.0

# first inputs of the agreement bench's two whole conversions: every digit in both MDACs, and
# residues from -0.46 to +0.46 V between them (no conversion reaches both ends of the range)
AGREEMENT_POINTS = [0.481, -0.481]


def netlist_cells():
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def with_models(path):
    """A deck of benches/ with the run's models and cells included after its title line; the
    deck's own includes of cells that the run supplies are dropped."""
    lines = open(path).read().splitlines()
    supplied = netlist_cells()
    kept = []
    for line in lines[1:]:
        m = re.match(r"^\.include \$ROOT/cells/(\w+)\.spice$", line.strip())
        if m and m.group(1).lower() in supplied:
            continue
        kept.append(line.replace("$ROOT", ROOT))
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([lines[0]] + includes + kept) + "\n"


# The core bench's first four slots: a first transfer and an MDAC B transfer at each end of the
# range, with digits of both signs, which give the first transfer's offset and gain and MDAC B's
# constant at under half the CPU of all eight. Each MDAC B slot needs only the first transfer before
# it, so the two ends run as two decks of two slots side by side, which halves a sample's time on
# two cores: the second deck takes slots 3 and 4 as its slots 1 and 2.
CORE_HALVES = {"core_low": (1, 2), "core_high": (3, 4)}


def core_text(slots=(1, 2)):
    """Two slots of the core bench, which also prints the capacitance of each kit capacitor as drawn
    in this sample."""
    text = with_models(os.path.join(ROOT, "benches", "core.sp"))
    text, found = re.subn(r"^\.param slots=\d+$", f".param slots={len(slots)}", text, count=1, flags=re.M)
    if not found:
        raise RuntimeError("benches/core.sp has no '.param slots=' line")
    for place, slot in enumerate(slots, start=1):
        m = re.search(rf"^\.param vin{slot}=(\S+) d{slot}=(\S+) b{slot}=(\S+)$", text, flags=re.M)
        if not m:
            raise RuntimeError(f"benches/core.sp has no '.param vin{slot}= d{slot}= b{slot}=' line")
        line = f".param vin{place}={m.group(1)} d{place}={m.group(2)} b{place}={m.group(3)}"
        text, found = re.subn(rf"^\.param vin{place}=\S+ d{place}=\S+ b{place}=\S+$", line, text, count=1,
                              flags=re.M)
        if not found:
            raise RuntimeError(f"benches/core.sp has no '.param vin{place}=' line")
    return with_capacitors(text, CAPACITORS)


def with_capacitors(text, instances):
    """A deck that also prints the capacitance of each kit capacitor as drawn in this sample."""
    prints = []
    for name, instance in instances.items():
        prints.append(f"let cap_{name} = @c.{instance}.c1[capacitance]")
        prints.append(f'echo "result cap_{name} $&cap_{name}"')
    index = text.rfind(".endc")
    if index < 0:
        raise RuntimeError("a block deck has no .endc")
    return text[:index] + "\n".join(prints) + "\n" + text[index:]


def run_deck(folder, name, text, minutes):
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    # The block decks of one sample share this folder and start together: a plain copy let one
    # ngspice read the file while another run rewrote it and load no MOS model, so the copy
    # replaces the file in one rename.
    partial = os.path.join(folder, f".spiceinit.{name}")
    shutil.copy(kit, partial)
    os.replace(partial, os.path.join(folder, ".spiceinit"))
    open(os.path.join(folder, f"{name}.sp"), "w").write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        code, cpu = adcrun.wait_with_usage(process, 60 * minutes)
    output = open(os.path.join(folder, f"{name}.log")).read()
    if code != 0:
        raise RuntimeError(f"{name}: ngspice exited {code}")
    check_log(name, output)
    return output, cpu


def check_log(name, output):
    """A deck's log must hold no error, no time step failure and no fallen-back operating point."""
    if re.search(r"^(Error|ERROR)|timestep too small", output, flags=re.M):
        raise RuntimeError(f"{name}: ngspice reported an error, see {name}.log")
    # a failed operating point becomes a transient one and leaves the latches where it stopped
    startstate.check_operating_point(output, name)


def same_capacitors(readings):
    """The capacitors of one sample, which every deck of the sample must read alike."""
    first = readings[0]
    for other in readings[1:]:
        for name, value in first.items():
            if abs(other[name] - value) > 1e-6 * abs(value):
                raise RuntimeError(f"the core decks of one sample read {name} as {value} and {other[name]}")
    return first


def core_parameters(folder, minutes, texts=None):
    """Capacitor ratios, offsets and gain error from the core bench's two decks."""
    texts = texts or {name: core_text(slots) for name, slots in CORE_HALVES.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks_at_once(len(CORE_HALVES))) as pool:
        futures = {name: pool.submit(run_deck, folder, name, texts[name], minutes) for name in CORE_HALVES}
        logs = {name: future.result() for name, future in futures.items()}
    caps = same_capacitors([modelmeas.results(log, [f"cap_{name}" for name in CAPACITORS]) for log, _ in logs.values()])
    caps = {name[4:]: value for name, value in caps.items()}
    cpu = sum(seconds for _, seconds in logs.values())
    slots = [slot for name, slots in CORE_HALVES.items() for slot in modelmeas.core_slots(logs[name][0], len(slots))]
    ratio_a = modelmeas.capacitor_ratio(caps["c1p"], caps["c1n"], caps["cfp"], caps["cfn"])
    ratio_b = modelmeas.capacitor_ratio(caps["c3p"], caps["c3n"], caps["cfp"], caps["cfn"])
    fit = modelmeas.core_fit(slots, ratio_a, ratio_b)
    parameters = {
        "RATIO_A": ratio_a,
        "RATIO_B": ratio_b,
        "GAIN_ERROR": fit["gain_error"],
        "OFFSET_FIRST": fit["offset_first"],
        "OFFSET_A": fit["offset_a"],
        "OFFSET_B": fit["offset_b"],
    }
    return parameters, caps, cpu


def nominal_header(text):
    """The corner's header without its mismatch: every '_mismatch' library section becomes the plain
    one of the same corner, and the seed and the comments, which name the sample, go."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\.option\s+seed=", line, flags=re.I) or line.startswith("*"):
            continue
        lines.append(re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line, flags=re.I))
    nominal = "\n".join(lines) + "\n"
    if re.search(r"mismatch|seed", nominal, flags=re.I):
        raise RuntimeError("the header names a mismatch library or seed that cannot be taken out")
    if not re.search(r"^\.lib\s", nominal, flags=re.I | re.M):
        raise RuntimeError("the header names no model library")
    return nominal


def nominal_core(folder, minutes):
    """The core bench's gain error and offsets at this corner without mismatch, and the CPU seconds it
    took in this sample.

    Every sample of a run needs the same nominal core bench, so the first sample to get here runs it
    into a folder beside the samples' folders and the others read its parameters from there. The
    folder is named by the nominal header, the netlist and the decks, so a changed circuit or corner
    never reads an old result.
    """
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    header = nominal_header(open(header_path).read())
    netlist = open(netlist_path).read()
    texts = {name: core_text(slots) for name, slots in CORE_HALVES.items()}
    key = hashlib.sha256("\n".join([header, netlist] + [text.replace(netlist_path, "NETLIST").replace(
        header_path, "HEADER") for text in texts.values()]).encode()).hexdigest()[:16]
    shared = os.path.join(os.path.dirname(os.path.abspath(folder)), f"core_nominal_{key}")
    os.makedirs(shared, exist_ok=True)
    with open(os.path.join(shared, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = os.path.join(shared, "parameters.json")
        if os.path.exists(result):
            return json.load(open(result)), 0.0
        nominal_path = os.path.join(shared, "header.spice")
        open(nominal_path, "w").write(header)
        include = f".include {header_path}"
        for name, text in texts.items():
            if text.count(include) != 1:
                raise RuntimeError(f"{name}: the deck does not include the run's header once")
            texts[name] = text.replace(include, f".include {nominal_path}")
        parameters, _, cpu = core_parameters(shared, minutes, texts)
        partial = result + ".partial"
        with open(partial, "w") as out:
            json.dump(parameters, out)
        os.replace(partial, result)
        return parameters, cpu


def noise_decks(pool, folder, minutes):
    """The comparator's and the sampling networks' .noise decks, started in the pool."""
    comparator = pool.submit(run_deck, folder, "cmp_noise",
                             with_models(os.path.join(ROOT, "benches", "model_cmp.sp")), minutes)
    sampling = pool.submit(run_deck, folder, "sampling_noise",
                           with_capacitors(with_models(os.path.join(ROOT, "benches", "model_sampling.sp")),
                                           SAMPLING_CAPACITORS), minutes)
    return comparator, sampling


def noise_parameters(comparator_log, sampling_log, caps, ratio_a):
    """Sampling and transfer noise from .noise of the comparator and of the sampling networks."""
    comparator = modelmeas.results(comparator_log, ["gain", "onoise", "cin"])
    if comparator["gain"] < 10:
        raise RuntimeError(f"comparator gain to DET is {comparator['gain']:.3g}: not at its trip point")
    sampling = modelmeas.results(sampling_log, ["input", "transfer"])

    comparator_rms = comparator["onoise"] / comparator["gain"]
    cx = comparator["cin"] + caps["wire_x"] + caps["wire_top"]
    gain = modelmeas.noise_gain(ratio_a, cx, (caps["cfp"] + caps["cfn"]) / 2)
    sample_rms = sampling["input"]
    hold_rms = sampling["transfer"]
    figures = {"comparator_noise_uv": 1e6 * comparator_rms, "cx_ff": 1e15 * cx, "noise_gain": gain,
               "hold_noise_uv": 1e6 * hold_rms}
    parameters = {"NOISE_SAMPLE": sample_rms,
                  "NOISE_TRANSFER": modelmeas.transfer_noise(comparator_rms, gain, hold_rms)}
    return parameters, figures


def decks_at_once(decks):
    """No more ngspice runs at once than the decks, nor than the cores this process may run on."""
    return max(1, min(decks, len(os.sched_getaffinity(0))))


def icarus(folder, bench, parameters, top):
    image = os.path.abspath(os.path.join(folder, f"{top}.vvp"))
    command = ["iverilog", "-g2012", "-Wall", "-o", image]
    for name, value in parameters.items():
        command.append(f"-P{top}.{name}={value!r}" if isinstance(value, float) else f"-P{top}.{name}={value}")
    command += [os.path.join(ROOT, "rtl", bench)] + RTL
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or done.stderr.strip():
        raise RuntimeError(f"iverilog: {done.stderr.strip() or done.returncode}")
    done = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True, timeout=600)
    open(os.path.join(folder, f"{top}.log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.I):
        raise RuntimeError(f"vvp {top}: see {top}.log")
    return done.stdout


def seed_of_sample():
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed.isdigit() else 1


def block_parameters(folder, minutes):
    """Every model parameter of this corner and sample, with the noise figures and the decks' CPU seconds.

    The capacitors and the noise come from this sample's decks. The core bench's gain error and
    offsets come from its nominal run at this corner, which all the samples share: its transistor
    mismatch would move only the comparator's constant offset, which the redundancy and the code's
    offset take up, and running it in each of the 30 samples and again for the planted capacitor
    fault costs more than the rest of the sign-off's model benches together.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks_at_once(3)) as pool:
        core = pool.submit(nominal_core, folder, minutes)
        comparator, sampling = noise_decks(pool, folder, minutes)
        core_fit, cpu_core = core.result()
        (comparator_log, cpu_cmp), (sampling_log, cpu_sampling) = comparator.result(), sampling.result()
    caps = modelmeas.results(sampling_log, [f"cap_{name}" for name in SAMPLING_CAPACITORS])
    caps = {name[4:]: value for name, value in caps.items()}
    parameters = dict(core_fit)
    parameters["RATIO_A"] = modelmeas.capacitor_ratio(caps["c1p"], caps["c1n"], caps["cfp"], caps["cfn"])
    parameters["RATIO_B"] = modelmeas.capacitor_ratio(caps["c3p"], caps["c3n"], caps["cfp"], caps["cfn"])
    noise, figures = noise_parameters(comparator_log, sampling_log, caps, parameters["RATIO_A"])
    parameters.update(noise)
    # The sub-ADC latch offsets stay at zero. Redundancy absorbs any offset within VREF/4, and the
    # agreement bench feeds the transistors' frozen digits, so a sub-ADC run in every sample would
    # cost CPU and move no figure.
    print("sub-ADC latch offsets: zero in the model; the redundancy absorbs offsets within VREF/4 "
          "and the agreement bench feeds the transistors' frozen digits")
    return parameters, figures, cpu_core + cpu_cmp + cpu_sampling


def sndr(folder, minutes):
    parameters, figures, cpu_blocks = block_parameters(folder, minutes)
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # the model's noise generator takes the sample's seed, so every sample repeats exactly
    amplitude = 0.5 * 10 ** (AMPLITUDE_DBFS / 20)
    record = dict(parameters, SEED=seed_of_sample(), SAMPLES=SAMPLES, CYCLES=CYCLES, AMPLITUDE=amplitude)
    icarus(folder, "tb_model_sndr.sv", record, "tb_model_sndr")
    codes = modelmeas.np.loadtxt(os.path.join(folder, "codes.txt"), dtype=int, ndmin=1)
    figures = modelmeas.spectrum(codes, CYCLES)
    with open(os.path.join(folder, "spectrum.txt"), "w") as table:
        table.write("frequency_hz power_dbfs\n")
        for f, p in zip(figures["frequency"], figures["power_dbfs"]):
            table.write(f"{f * 2.5e6:.1f} {p:.2f}\n")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    return 0


def agreement(folder, minutes, jobs):
    vdd = float(os.environ["SIGNOFF_VDD"])
    core_folder = os.path.join(folder, "blocks")

    # the conversions read only the transfers, so they end after T9; the core bench runs beside them
    timing = adcrun.timing("dc", 40.0, readout=False)
    folders = [os.path.join(folder, f"point{i}") for i in range(len(AGREEMENT_POINTS))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(folders) + 1)) as pool:
        futures = [pool.submit(adcrun.run_point, f, v, timing, minutes) for f, v in zip(folders, AGREEMENT_POINTS)]
        core = pool.submit(core_parameters, core_folder, minutes)
        runs = [future.result() for future in futures]
        parameters, _, cpu_core = core.result()

    rows = []
    for vin, run, point in zip(AGREEMENT_POINTS, runs, folders):
        for k in range(1, 10):
            rows.append((vin, k, adcrun.number(run, f"held{k}", point), adcrun.digit_of(run, point, vdd, k),
                         adcrun.number(run, f"vout{k}", point), adcrun.number(run, f"vref{k}", point)))
    with open(os.path.join(folder, "transfers.txt"), "w") as table:
        for _, k, held, digit, _, reference in rows:
            table.write(f"{k} {held!r} {digit} {reference!r}\n")

    model = dict(parameters, ROWS=len(rows))
    icarus(folder, "tb_model_agreement.sv", model, "tb_model_agreement")
    modelled = modelmeas.np.loadtxt(os.path.join(folder, "residues.txt"), ndmin=1)
    if modelled.size != len(rows):
        raise RuntimeError(f"the model gave {modelled.size} residues for {len(rows)} transfers")

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    nominal = float(os.environ.get("SIGNOFF_VREF", "0.5"))
    lsb = 2 * nominal / 1024
    for (vin, k, held, digit, vout, reference), residue in zip(rows, modelled):
        print(f"point vin {vin:+.4f} V T{k} held {held:+.6f} V digit {digit:+d} reference {reference:.5f} V "
              f"transistors {vout:+.6f} V model {residue:+.6f} V difference {(residue - vout) / lsb:+.3f} LSB")
    seconds = cpu_core + sum(adcrun.number(r, "cpu_s", f) for r, f in zip(runs, folders))
    print(f"cpu_bench_s = {seconds:.1f}")
    error = modelmeas.residue_error_lsb(modelled, [row[4] for row in rows], nominal)
    print(f"residue_error_lsb = {error:.4f}")
    return 0


MODEL_PARAMETERS = ["RATIO_A", "RATIO_B", "GAIN_ERROR", "OFFSET_FIRST", "OFFSET_A", "OFFSET_B",
                    "NOISE_SAMPLE", "NOISE_TRANSFER"]

# long records: a ramp with 64 codes a bin on average, and sines over the first Nyquist zone
RAMP_SAMPLES = 65536
SWEEP_CYCLES = [101, 501, 1001, 1501, 2047]


def model_parameters(log_path):
    """The parameters that a model bench run printed, as 'name = value' lines of its log."""
    text = open(log_path).read()
    values = {}
    for name in MODEL_PARAMETERS:
        m = re.search(rf"^{name.lower()} = (\S+)$", text, re.M)
        if m is None:
            raise RuntimeError(f"{log_path}: no {name.lower()}")
        values[name] = float(m.group(1))
    return values


def records(folder, log_path):
    """Full-code linearity from a slow ramp, and SNDR over input frequency, on the model."""
    os.makedirs(folder, exist_ok=True)
    parameters = model_parameters(log_path)
    ramp = dict(parameters, SEED=1, SAMPLES=RAMP_SAMPLES, CYCLES=1, AMPLITUDE=0.0, RAMP=1)
    icarus(folder, "tb_model_sndr.sv", ramp, "tb_model_sndr")
    codes, dnl, inl = modelmeas.linearity(modelmeas.np.loadtxt(os.path.join(folder, "codes.txt"), dtype=int))
    with open(os.path.join(folder, "linearity.txt"), "w") as table:
        table.write("code dnl_lsb inl_lsb\n")
        for c, d, i in zip(codes, dnl, inl):
            table.write(f"{c} {d:.4f} {i:.4f}\n")
    print(f"linearity: {RAMP_SAMPLES} conversions of a ramp, DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, "
          f"INL {inl.min():+.3f} to {inl.max():+.3f} LSB, missing codes {int((dnl <= -1).sum())}")

    amplitude = 0.5 * 10 ** (AMPLITUDE_DBFS / 20)
    with open(os.path.join(folder, "sweep.txt"), "w") as table:
        table.write("frequency_hz sndr_db sfdr_db enob\n")
        for cycles in SWEEP_CYCLES:
            sine = dict(parameters, SEED=1, SAMPLES=SAMPLES, CYCLES=cycles, AMPLITUDE=amplitude)
            icarus(folder, "tb_model_sndr.sv", sine, "tb_model_sndr")
            codes = modelmeas.np.loadtxt(os.path.join(folder, "codes.txt"), dtype=int)
            figures = modelmeas.spectrum(codes, cycles)
            frequency = cycles / SAMPLES * 2.5e6
            table.write(f"{frequency:.0f} {figures['sndr_db']:.3f} {figures['sfdr_db']:.3f} {figures['enob']:.3f}\n")
            print(f"sweep: {frequency / 1e3:.1f} kHz, SNDR {figures['sndr_db']:.2f} dB, "
                  f"SFDR {figures['sfdr_db']:.2f} dB, ENOB {figures['enob']:.3f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["sndr", "agreement", "records"])
    parser.add_argument("--minutes", type=float, default=60.0, help="time limit of one ngspice run")
    # agreement: the two conversions and the core bench, no more at once than the cores this process may use
    parser.add_argument("--jobs", type=int, default=decks_at_once(3))
    parser.add_argument("--parameters", help="records: the log of a model bench run")
    parser.add_argument("--out", help="records: the folder for the records")
    arguments = parser.parse_args()
    if arguments.bench == "records":
        if not (arguments.parameters and arguments.out):
            raise RuntimeError("records needs --parameters and --out")
        return records(arguments.out, arguments.parameters)
    folder = os.environ["SIGNOFF_DIR"]
    if arguments.bench == "sndr":
        return sndr(folder, arguments.minutes)
    return agreement(folder, arguments.minutes, arguments.jobs)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"modelrun: {error}", file=sys.stderr)
        sys.exit(1)
