"""Jarlin model bench: block simulations, fitted parameters and the model's figures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import reading  # noqa: E402
from reading import BadRun, read_vectors  # noqa: E402
import response  # noqa: E402
import jarlin_model as model  # noqa: E402

NGSPICE_MINUTES = 20

# The model reads the operating point wherever the loop holds OUT, so it allows an output
# error like the mismatch benches do, and still needs the reference current in its window.
OUT_ERROR_MAX_MV = reading.MISMATCH_OUT_ERROR_MAX_MV

# Decks, each run in a folder of its own
DECKS = {
    "operating_point": ROOT / "model" / "operating_point.sp",
    "stage": ROOT / "model" / "stage.sp",
    "open_loop": ROOT / "model" / "open_loop.sp",
    "loop": ROOT / "benches" / "loop.sp",
    "rnet": ROOT / "benches" / "rnet.sp",
    "hd3": ROOT / "benches" / "hd3.sp",
}

DEVICE_MARKER = "* (the model bench types out one line a device here, from the netlist)"
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BadRun(f"{', '.join(missing)} not set, so the model bench has no corner to run.")
    return {name: os.environ[name] for name in names}


def subcircuit_lines(netlist_path, name):
    """The element lines of one subcircuit, split into words."""
    lines, inside = [], False
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not lines:
        raise BadRun(f"The netlist holds no subcircuit {name}.")
    return lines


def amplifier_devices(netlist_path):
    """The MOS devices of jarlin_amp, from the netlist that the corner simulates."""
    devices = []
    for words in subcircuit_lines(netlist_path, "jarlin_amp"):
        kind = next((word for word in words if word.lower().startswith(MOS_MODELS)), None)
        if not words[0].lower().startswith("x") or kind is None:
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", " ".join(words).lower()))
        if "w" not in sizes or "l" not in sizes or len(words) < 6:
            raise BadRun(f"The netlist gives {words[0]} no drain, gate, source, w or l.")
        devices.append(model.Device(words[0].lower(), words[1], words[2], words[3], kind.lower(),
                                    float(sizes["w"]), float(sizes["l"])))
    if not any(device.role == "input pair" for device in devices):
        raise BadRun("The netlist's jarlin_amp has no input pair on the chopper's gate nets gp and gn.")
    return devices


def network_elements(netlist_path):
    """Each resistor unit of jarlin_rnet by its element, traced from the ports through the inner nets.

    The wire resistors of an extraction with resistance are the network's wiring.
    """
    lines = subcircuit_lines(netlist_path, "jarlin_rnet")
    units = [(words[0].lower(), net_name(words[1]), net_name(words[2]))
             for words in lines if words[0].lower().startswith("x")]
    ports = {"vinp", "vinn", "vref", "p", "n", "out", "vss"}
    elements = {words[0].lower(): "network wiring" for words in lines if words[0].lower().startswith("r")}
    for name, start in (("R2a", "out"), ("R2b", "vref"), ("R1a", "vinn"), ("R1b", "vinp")):
        nets = {start}
        grown = True
        while grown:
            grown = False
            for unit, first, second in units:
                if unit not in elements and nets & {first, second}:
                    elements[unit] = name
                    nets |= {net for net in (first, second) if net not in ports}
                    grown = True
        if name not in elements.values():
            raise BadRun(f"No unit of {name} is connected to {start.upper()} in the netlist's jarlin_rnet.")
    return elements


def net_name(node):
    """The net that a node belongs to.

    An extraction with wire resistance splits a net into pieces joined by wire resistors, and
    Magic names each piece after its net, as N__label0xt2 or net_13_23_44_2__a_2646_8840t0.
    """
    return node.split("__")[0].lower()


def device_lines(devices):
    lines = ['echo "device gm id" > devices.txt']
    for device in devices:
        path = f"@m.xdut.xamp.{device.name}.m{device.model}"
        lines.append(f"let gm_{device.name} = {path}[gm]")
        lines.append(f"let id_{device.name} = {path}[id]")
        lines.append(f'echo "{device.name} $&gm_{device.name} $&id_{device.name}" >> devices.txt')
    return "\n".join(lines)


def compose(template, env, params=None, devices=None):
    """The deck of a template with the corner's models and cells, and absolute includes."""
    lines = template.read_text().splitlines()
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    head += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            line = f".include {(template.parent / words[1]).resolve()}"
        body.append(line)
        if line.strip() == DEVICE_MARKER:
            if devices is None:
                raise BadRun(f"{template.name} asks for the device table, which the bench did not give.")
            body.append(device_lines(devices))
    return "\n".join(head + body) + "\n"


def spiceinit():
    """The start-up file of a run folder: one thread, and the kit's own settings.

    ngspice never reads the kit's spinit by itself, so we copy its set lines (ngbehavior=hsa,
    ng_nomodcheck) as signoff does for every deck. Without them the decks run under another
    compatibility mode, and the BSIM4 parameter check stops the operating point at -40 C.
    """
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise BadRun(f"The kit's ngspice start-up file {path} is missing, so the model bench has no kit settings.")
    settings = [line.strip() for line in path.read_text().splitlines() if line.split()[:1] == ["set"]]
    if not settings:
        raise BadRun(f"The kit's ngspice start-up file {path} sets nothing.")
    return "\n".join(["set num_threads=1"] + settings) + "\n"


def simulate(name, deck, base):
    """Run one deck in its own folder; a failed run raises BadRun."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BadRun(f"The {name} simulation ran past {NGSPICE_MINUTES} minutes.") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BadRun(f"ngspice stopped with exit {result.returncode} in the {name} simulation; see {folder}/run.log.")
    error = reading.ERROR_LINE.search(result.stdout + result.stderr)
    if error:
        raise BadRun(f"The {name} simulation logged an error: {error[0].strip()}")
    return folder


def read_table(folder, file_name, header):
    """Rows of a whitespace table of a name and numbers under the given header."""
    path = folder / file_name
    if not path.is_file():
        raise BadRun(f"{file_name} is missing from {folder.name}.")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise BadRun(f"{file_name} does not begin with the header '{' '.join(header)}'.")
    rows = {}
    for words in lines[1:]:
        if len(words) != len(header) or not all(reading.is_number(word) for word in words[1:]):
            raise BadRun(f"{file_name} has a line that is not a name and {len(header) - 1} numbers: '{' '.join(words)}'.")
        values = [float(word) for word in words[1:]]
        if not np.all(np.isfinite(values)):
            raise BadRun(f"{file_name} gives {words[0]} a value that is not a finite number.")
        rows[words[0]] = values
    if not rows:
        raise BadRun(f"{file_name} has no rows.")
    return rows


def read_summary(folder, file_name):
    """Every vector of a one-point wrdata file, by name."""
    path = folder / file_name
    if not path.is_file():
        raise BadRun(f"{file_name} is missing from {folder.name}.")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BadRun(f"{file_name} is not one line of names and one of values.")
    try:
        values = np.array(lines[1], dtype=float)
    except ValueError:
        raise BadRun(f"{file_name} holds a word that is not a number.") from None
    if not np.all(np.isfinite(values)):
        raise BadRun(f"{file_name} holds a value that is not a finite number.")
    return dict(zip(lines[0], values))


def read_printed(folder, *names):
    """Figures that a deck echoed as 'name = number' into its log."""
    log = folder / "run.log"
    if not log.is_file():
        raise BadRun(f"run.log is missing from {folder.name}.")
    text = log.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1 or not reading.is_number(found[0]):
            raise BadRun(f"The {folder.name} run printed no single number for {name}.")
        figures[name] = float(found[0])
    return figures


def stage_model(folders, vdd, vref, phit):
    """The second stage's fitted inversion term, drain sweeps and loads at the quiescent point."""
    gate_v, out_v = (value[0] for value in read_vectors(folders["operating_point"], "bias.txt", "gate_v", "out_v"))
    stage = folders["stage"]
    _, vsg, current = read_vectors(stage, "gate_sweep.txt", "v-sweep", "vsg", "i_out")
    out, both = read_vectors(stage, "drain_sweep.txt", "v-sweep", "i_both")
    sink_out, sink = read_vectors(stage, "sink_sweep.txt", "v-sweep", "i_sink")
    for name, scale in (("drain_sweep.txt", out), ("sink_sweep.txt", sink_out)):
        reading.require_increasing(name, "v-sweep", scale)
    if not np.array_equal(out, sink_out):
        raise BadRun("The drain and sink sweeps do not share their OUT points.")

    # the gate sweep holds OUT at its quiescent value, so the sink's current there is added back
    pmos = current + np.interp(out_v, out, sink)
    drain = both + sink
    quiescent = np.interp(out_v, out, drain)
    try:
        inversion, fit_error = model.fit_inversion(vsg, pmos, quiescent, phit)
        pmos_drain = model.fit_drain(out, drain, out_v)
        sink_drain = model.fit_drain(out, sink, out_v)
    except model.ModelError as reason:
        raise BadRun(str(reason)) from None
    network = read_printed(folders["rnet"], "current_a_ua")["current_a_ua"]
    feedback = (vref - model.COMMON_MODE_V) / (network * 1e-6)
    return model.Stage(inversion, vdd - gate_v, vdd - out_v, out_v, pmos_drain, sink_drain, feedback), fit_error


def loop_model(folders):
    open_loop = folders["open_loop"]
    (bias,) = read_vectors(open_loop, "open_loop_bias.txt", "out_error_mv")
    if abs(bias[0]) > OUT_ERROR_MAX_MV:
        raise BadRun(f"The open-loop run holds OUT {bias[0]:.4g} mV from VREF, so its bias is off.")
    frequency, impedance = read_vectors(open_loop, "open_loop.txt", "frequency", "z_out")
    reading.require_increasing("open_loop.txt", "frequency", frequency)
    reading.require_complex("open_loop.txt", z_out=impedance)
    gain_frequency, gain = response.loop_gain(folders["loop"], OUT_ERROR_MAX_MV)
    return model.Loop(frequency, impedance, gain_frequency, gain)


def write_records(base, stage, loop, noise, offsets):
    swing = [model.hd3(stage, loop, peak_v=peak)["hd3_dbc"] for peak in model.SWING_PEAKS_V]
    frequency = [model.hd3(stage, loop, frequency=value)["hd3_dbc"] for value in model.RECORD_FREQUENCIES]
    (base / "hd3_swing.txt").write_text("vpp hd3_dbc\n" + "".join(
        f"{2 * peak:.4g} {value:.4f}\n" for peak, value in zip(model.SWING_PEAKS_V, swing)))
    (base / "hd3_frequency.txt").write_text("frequency hd3_dbc\n" + "".join(
        f"{value:.6g} {figure:.4f}\n" for value, figure in zip(model.RECORD_FREQUENCIES, frequency)))
    (base / "model_noise.txt").write_text("device kind en_nv\n" + "".join(
        f"{name.replace(' ', '_')} {kind.replace(' ', '_')} {value * 1e9:.4f}\n"
        for (name, kind), value in sorted(noise.items(), key=lambda item: -item[1])))
    (base / "model_offset.txt").write_text("group sigma_mv\n" + "".join(
        f"{name.replace(' ', '_')} {value * 1e3:.4f}\n" for name, value in offsets.items()))


def evaluate(folders, devices, network, env):
    """The model's figures from the block simulations, and the transistors' HD3 beside them.

    Returns the figures and, when the transistors' HD3 cannot be read, the reason, so that the
    model's own figures still print and the model_hd3 row reads no value. The operating point
    has passed its alive check in main, before the stage sweeps that start from it.
    """
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    phit = model.thermal_voltage(float(env["SIGNOFF_TEMP"]))

    operating = read_table(folders["operating_point"], "devices.txt", ["device", "gm", "id"])
    missing = [device.name for device in devices if device.name not in operating]
    if missing:
        raise BadRun(f"devices.txt lacks {', '.join(missing)}.")

    stage, fit_error = stage_model(folders, vdd, vref, phit)
    loop = loop_model(folders)
    ratios = read_printed(folders["rnet"], "ratio_a", "ratio_b")
    try:
        distortion = model.hd3(stage, loop)
        noise = model.noise_shares(read_summary(folders["operating_point"], "noise_devices.txt"), devices, network)
        offsets = model.offset_shares(devices, operating, vref)
        write_records(Path(env["SIGNOFF_DIR"]), stage, loop, noise, offsets)
    except model.ModelError as reason:
        raise BadRun(str(reason)) from None

    gain = model.closed_loop_gain(ratios["ratio_a"], ratios["ratio_b"], loop.gain(model.GAIN_FREQUENCY))
    figures = {
        "hd3_model_dbc": distortion["hd3_dbc"],
        "gain": gain,
        "gain_error_pct": 100 * (gain / model.NOMINAL_GAIN - 1),
        "offset_sigma_mv": 1e3 * np.sqrt(sum(value ** 2 for value in offsets.values())),
        "noise_en_10k": 1e9 * np.sqrt(sum(value ** 2 for value in noise.values())),
        "x": distortion["x"],
        "iz_ua": stage.inversion.iz * 1e6,
        "n": stage.inversion.n,
        "vth_v": stage.inversion.vth,
        "inversion_fit_error_pct": 100 * fit_error,
        "gate_swing_mv": distortion["gate_peak_mv"],
        "loop_gain_f_db": 20 * np.log10(abs(loop.gain(model.HD3_FREQUENCY))),
        "loop_gain_3f_db": 20 * np.log10(abs(loop.gain(3 * model.HD3_FREQUENCY))),
        "miller_reduction_3f_db": model.miller_reduction_db(stage, loop, 3 * model.HD3_FREQUENCY),
        "ratio_a": ratios["ratio_a"],
        "ratio_b": ratios["ratio_b"],
    }
    for name, value in distortion["parts"].items():
        figures[f"hd3_{name}_dbc"] = 20 * np.log10(value) if value > 0 else -999.0

    # The transistors' HD3 only at the hd3 conditions, so a circuit off them prints no error
    try:
        transistor = response.hd3(folders["hd3"])
    except BadRun as reason:
        return figures, f"No transistor HD3: {reason}"
    if "hd3_dbc" not in transistor:
        return figures, f"No transistor HD3: the fundamental is {transistor['fund_vpk']:.4g} V, off the hd3 conditions."
    figures["hd3_transistor_dbc"] = transistor["hd3_dbc"]
    figures["hd3_error_db"] = model.hd3_error_db(distortion["hd3_dbc"], transistor["hd3_dbc"])
    return figures, None


def main():
    try:
        env = environment()
        base = Path(env["SIGNOFF_DIR"])
        devices = amplifier_devices(env["SIGNOFF_NETLIST"])
        network = network_elements(env["SIGNOFF_NETLIST"])

        # The stage sweeps start from the operating point, so they wait for it.
        with ThreadPoolExecutor(max_workers=5) as pool:
            jobs = {name: pool.submit(simulate, name, compose(DECKS[name], env, devices=devices), base)
                    for name in ("operating_point", "open_loop", "loop", "rnet", "hd3")}
            op_folder = jobs["operating_point"].result()
            reading.check_alive(op_folder, OUT_ERROR_MAX_MV)
            gate_v, out_v = (value[0] for value in read_vectors(op_folder, "bias.txt", "gate_v", "out_v"))
            stage_folder = simulate("stage", compose(DECKS["stage"], env, {"gate_v": gate_v, "out_v": out_v}), base)
            folders = {name: job.result() for name, job in jobs.items()}
        folders["stage"] = stage_folder

        figures, missing = evaluate(folders, devices, network, env)
    except BadRun as reason:
        print(reason)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if missing:
        print(missing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
