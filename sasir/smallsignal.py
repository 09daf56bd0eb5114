"""Loop and noise benches: a start-up transient finds the code, then .ac and .noise run on stand-ins."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sasir import measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ["rails", "clock", "aggressor", "quadrature"]
PARENTS = ["sasir_ppf", "sasir_scres", "sasir_tune", "sasir_ctrl", "sasir_top"]
PROBES = {"a1": "xa1", "a2": "xa2"}
OPAMP_OUTPUT = 5


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir")}
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: run this bench through signoff") from None


def cell_text(name, folder="spice"):
    return (ROOT / folder / f"{name}.spice").read_text().replace("$ROOT", str(ROOT))


def expand(deck_path, header, netlist):
    """A sign-off deck made runnable by hand: models and leaf cells first, $ROOT filled in, parents inlined."""
    lines = Path(deck_path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("$ROOT/spice/"):
            body.append(cell_text(Path(words[1]).stem))
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(body) + "\n"


def with_probes(tune):
    """sasir_tune with a Tian probe after the output of each op-amp named in PROBES."""
    lines = tune.splitlines()
    for tag, instance in PROBES.items():
        index = next((k for k, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        if index is None:
            raise RuntimeError(f"sasir_tune has no instance {instance}")
        words = lines[index].split(";")[0].split()
        node = words[OPAMP_OUTPUT]
        words[OPAMP_OUTPUT] = f"tian_{tag}"
        lines[index] = " ".join(words)
        lines.insert(index + 1, f"vprobe_{tag} tian_{tag} {node} dc 0 ac 0")
        lines.insert(index + 2, f"iprobe_{tag} 0 tian_{tag} dc 0 ac 0")
    return "\n".join(lines) + "\n"


LOGIC = ROOT / "build/rtl/sasir_ctrl.vvp"


def simulate(deck, folder, name):
    # ngspice lower-cases the d_cosim path, so the compiled logic is linked
    # into the run folder under a lower-case name.
    if str(LOGIC) in deck:
        if not LOGIC.is_file():
            raise RuntimeError(f"{LOGIC} is missing: run make rtl")
        link = Path(folder, "sasir_ctrl.vvp")
        link.unlink(missing_ok=True)
        link.symlink_to(LOGIC)
        deck = deck.replace(str(LOGIC), "./sasir_ctrl.vvp")
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|Unable to open|mismatched XSPICE", line)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed: {bad[:3] or result.returncode}")
    return log


def found(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise RuntimeError(f"the transient printed no {name}")
    return float(match.group(1))


def start(env, tran_stop="30u"):
    """Start-up transient with the real switched capacitor and logic: the code and vtune it settles to."""
    fixtures = "".join(f".include {ROOT}/bench/fixture/{name}.spice\n" for name in FIXTURES)
    parents = "".join(cell_text(name) for name in PARENTS)
    deck = f"""* start-up transient for the small-signal benches
.include {env['header']}
.include {env['netlist']}
{fixtures}{parents}
.param ripple=0 clock_stop=1 clock_restart=1
.include {ROOT}/bench/fixture/whole_ip.spice
xsource in_ip in_qp in_in in_qn sasir_quiet vcm=0.75
.options method=trap reltol=1e-3
.control
save v(xdut.vtune) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(vss) v(vdd_ip)
set xtrtol=7
tran 1n {tran_stop} 0 2n
let half = 0.5 * (v(vdd_ip) - v(vss))
let code = (v(xdut.e1) - v(vss) gt half) + (v(xdut.e2) - v(vss) gt half) + (v(xdut.e3) - v(vss) gt half)
let vtune = v(xdut.vtune) - v(vss)
let last = length(code) - 1
let code_last = code[last]
let vtune_last = vtune[last]
echo "code_found = $&code_last"
echo "vtune_found = $&vtune_last"
.endc
.end
"""
    log = simulate(deck, env["dir"], "start")
    return int(round(found(log, "code_found"))), found(log, "vtune_found")


def small_signal_deck(env, code, analysis):
    """The whole IP on the averaged switched capacitor and a static code, with probes in the loop."""
    parents = cell_text("sasir_ppf") + with_probes(cell_text("sasir_tune")) + cell_text("sasir_top")
    stand_ins = cell_text("sasir_scres_avg", "bench/fixture") + cell_text("sasir_ctrl_static", "bench/fixture")
    stand_ins = stand_ins.replace("code=2", f"code={code}")
    return f"""* small-signal bench of the whole IP, averaged switched capacitor and static code {code}
.include {env['header']}
.include {env['netlist']}
{stand_ins}{parents}
vsupply vdd 0 dc {{vdd}}
vground vss 0 dc 0
ven en 0 dc {{vdd}}
vclk clk_ref 0 dc 0
xdut vdd vss in_ip in_qp in_in in_qn out_p out_n clk_ref en ready sasir_top
cload_p out_p vss 1p
cload_n out_n vss 1p
vip srcip 0 dc 0.75 ac 1 0
vqp srcqp 0 dc 0.75 ac 1 -90
vin srcin 0 dc 0.75 ac 1 180
vqn srcqn 0 dc 0.75 ac 1 90
rip srcip in_ip 2k noisy=0
rqp srcqp in_qp 2k noisy=0
rin srcin in_in 2k noisy=0
rqn srcqn in_qn 2k noisy=0
.control
set wr_singlescale
set wr_vecnames
op
let vtune = v(xdut.vtune) - v(vss)
echo "vtune_ac = $&vtune"
print v(xdut.vbn) v(xdut.vbp) v(xdut.s) v(xdut.xtune.a) v(xdut.xtune.m) v(xdut.xtune.b) v(xdut.xtune.h) v(xdut.xtune.o1)
{analysis}
.endc
.end
"""


def tian_runs(tag):
    other = "a2" if tag == "a1" else "a1"
    lines = [f"alter v.xdut.xtune.vprobe_{other} acmag=0", f"alter i.xdut.xtune.iprobe_{other} acmag=0"]
    for run, (vmag, imag) in enumerate(((1, 0), (0, 1)), start=1):
        lines += [f"alter v.xdut.xtune.vprobe_{tag} acmag={vmag}", f"alter i.xdut.xtune.iprobe_{tag} acmag={imag}",
                  "ac dec 40 100 100meg",
                  f"let vr = real(v(xdut.xtune.tian_{tag}))", f"let vi = imag(v(xdut.xtune.tian_{tag}))",
                  f"let ir = real(i(v.xdut.xtune.vprobe_{tag}))", f"let ii = imag(i(v.xdut.xtune.vprobe_{tag}))",
                  f"wrdata tian_{tag}_{run}.dat vr vi ir ii"]
    lines += [f"alter v.xdut.xtune.vprobe_{tag} acmag=0", f"alter i.xdut.xtune.iprobe_{tag} acmag=0"]
    return "\n".join(lines)


def loop_figures(folder):
    figures = {}
    for tag in PROBES:
        runs = [measure.read_wrdata(Path(folder, f"tian_{tag}_{run}.dat")) for run in (1, 2)]
        if not np.array_equal(runs[0]["frequency"], runs[1]["frequency"]):
            raise ValueError(f"the two Tian runs at {tag} have different sweeps")
        v1, v2 = (run["vr"] + 1j * run["vi"] for run in runs)
        i1, i2 = (run["ir"] + 1j * run["ii"] for run in runs)
        gain = measure.tian_loop_gain(v1, i1, v2, i2)
        ugf, margin = measure.crossover(runs[0]["frequency"], gain)
        figures[f"ugf_{tag}_khz"] = ugf / 1e3
        figures[f"pm_{tag}_deg"] = margin
    figures["pm_deg"] = measure.worst([figures["pm_a1_deg"], figures["pm_a2_deg"]])
    figures["ugf_khz"] = figures["ugf_a1_khz"]
    return figures


def loop(env):
    code, vtune = start(env)
    analysis = "\n".join(tian_runs(tag) for tag in PROBES)
    log = simulate(small_signal_deck(env, code, analysis), env["dir"], "loop_ac")
    figures = {"code": code, "vtune_tran_v": vtune, "vtune_ac_v": found(log, "vtune_ac")}
    figures.update(loop_figures(env["dir"]))
    return figures


NOISE = """ac lin 201 0.5meg 3.5meg
let gain = (v(out_p) - v(out_n)) / 2
let gainr = real(gain)
let gaini = imag(gain)
wrdata gain.dat gainr gaini
noise v(out_p, out_n) vip lin 201 0.5meg 3.5meg
setplot noise1
wrdata onoise.dat onoise_spectrum"""


def noise_figures(folder):
    gain = measure.read_wrdata(Path(folder, "gain.dat"))
    output = measure.read_wrdata(Path(folder, "onoise.dat"))
    freq = output["frequency"]
    magnitude = np.abs(np.interp(freq, gain["frequency"], gain["gainr"]) + 1j * np.interp(freq, gain["frequency"], gain["gaini"]))
    density = output["onoise_spectrum"] / magnitude
    return {"vin_uvrms": 1e6 * measure.band_rms(freq, density, 1e6, 3e6),
            "vin_2m_nv": 1e9 * float(np.interp(2e6, freq, density))}


def noise(env):
    code, vtune = start(env)
    log = simulate(small_signal_deck(env, code, NOISE), env["dir"], "noise")
    figures = {"code": code, "vtune_tran_v": vtune, "vtune_ac_v": found(log, "vtune_ac")}
    figures.update(noise_figures(env["dir"]))
    return figures


def main(argv):
    benches = {"loop": loop, "noise": noise}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m sasir.smallsignal {loop,noise}", file=sys.stderr)
        return 2
    for name, value in benches[argv[1]](environment()).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
