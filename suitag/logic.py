"""The answer logic's command benches and its views for ngspice.

    python3 -m suitag.logic sim WORK      Icarus bench and reset test, RTL and synthesised netlist
    python3 -m suitag.logic flow WORK     stock flow to its final report, then OpenSTA at each corner
    python3 -m suitag.logic views OUT     netlist, d_cosim view and transistor-cell view
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from suitag import cellnet

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_udp.v", STDCELL / "verilog" / "sg13g2_stdcell.v"]
CELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
LIBERTY = {
    "slow": STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RTL = ROOT / "rtl" / "answer.sv"
BENCHES = {"answer_tb": ROOT / "tests" / "logic" / "answer_tb.sv",
           "answer_reset_tb": ROOT / "tests" / "logic" / "answer_reset_tb.sv"}
PORTS = ["CLK", "RST_N", "TX_EN", "TXD", "MOD", "MODX", "ETU"]
FLOW_RESULTS = Path("results") / "ihp-sg13g2" / "answer" / "base"
FLOW_LOGS = Path("logs") / "ihp-sg13g2" / "answer" / "base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogicError(Exception):
    pass


def figures(text, names):
    """Each named figure printed as 'name = number', exactly once."""
    found = {}
    for name in names:
        values = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")\s*$", text, flags=re.M)
        if len(values) != 1:
            raise LogicError(f"{name}: {'not printed' if not values else 'printed more than once'}")
        found[name] = float(values[0])
    return found


def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    if "Complete detail routing" not in log:
        raise LogicError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise LogicError("the detailed router printed no violation count")
    return int(counts[-1])


def run(command, log, cwd=None, env=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{Path(str(command[0])).name} failed ({result.returncode}), see {log}")
    return Path(log).read_text()


def synthesise(work):
    """The flow's own synthesis into WORK; returns its netlist."""
    work.mkdir(parents=True, exist_ok=True)
    run([ROOT / "flow" / "run.sh", work / "flow", "synth"], work / "synth.log")
    netlist = work / "flow" / FLOW_RESULTS / "1_2_yosys.v"
    if not netlist.is_file():
        raise LogicError(f"synthesis wrote no {netlist}")
    return netlist


def compile_vvp(sources, top, output, log):
    run(["iverilog", "-g2012", "-o", output, "-s", top, *sources, *CELL_MODELS], log)
    if not Path(output).is_file():
        raise LogicError(f"iverilog wrote no {output}")


def simulate(design, view, work):
    """Both testbenches on one view; returns checks, failures and reset unknowns."""
    results = {}
    for top, bench in BENCHES.items():
        vvp = work / f"{view}_{top}.vvp"
        compile_vvp([design, bench], top, vvp, work / f"{view}_{top}_compile.log")
        text = run(["vvp", "-n", vvp], work / f"{view}_{top}.log")
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{view}: {line}")
        if top == "answer_tb":
            results.update(figures(text, ["checks", "failures"]))
            if results["checks"] == 0:
                raise LogicError(f"{view}: the testbench made no checks")
        else:
            found = figures(text, ["reset_samples", "reset_unknowns"])
            if found["reset_samples"] == 0:
                raise LogicError(f"{view}: the reset test took no samples")
            results.update(found)
    return results


def bench_sim(work):
    netlist = synthesise(work)
    total = {"checks": 0, "failures": 0, "reset_unknowns": 0}
    for view, design in (("rtl", RTL), ("netlist", netlist)):
        results = simulate(design, view, work)
        for name in total:
            total[name] += results[name]
        print(f"{view}_checks = {int(results['checks'])}")
        print(f"{view}_failures = {int(results['failures'])}")
        print(f"{view}_reset_unknowns = {int(results['reset_unknowns'])}")
    print(f"checks = {int(total['checks'])}")
    print(f"failures = {int(total['failures'])}")
    print(f"reset_unknowns = {int(total['reset_unknowns'])}")


def bench_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    run([ROOT / "flow" / "run.sh", work / "flow", "report"], work / "flow.log")
    route_log = work / "flow" / FLOW_LOGS / "5_2_route.log"
    if not route_log.is_file():
        raise LogicError(f"no {route_log}")
    print(f"route_violations = {route_violations(route_log.read_text())}")

    # one corner loaded at a time, so that neither corner's delays reach the other
    cells = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, ANSWER_RESULTS=str(work / "flow" / FLOW_RESULTS), ANSWER_CORNER=corner,
                   ANSWER_LIB=str(liberty))
        text = run(["openroad", "-no_init", "-exit", ROOT / "flow" / "sta.tcl"], work / f"sta_{corner}.log", env=env)
        found = figures(text, [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns", "cell_count", "cell_area_um2"])
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
        cells[corner] = (found["cell_count"], found["cell_area_um2"])
    if cells["slow"] != cells["fast"]:
        raise LogicError(f"the two corners read different designs: {cells}")
    print(f"cell_count = {int(cells['slow'][0])}")
    print(f"cell_area_um2 = {cells['slow'][1]:.2f}")


COSIM = """* answer logic under d_cosim: the synthesised netlist in Icarus with the kit's cell models
* inputs switch at half of a 1.2 V rail and outputs swing from VSS to 1.2 V; 10 ps bridge and co-simulator delays (XSPICE gives 1 ns), 100 ps output edges
.subckt answer CLK RST_N TX_EN TXD MOD MODX ETU VDD VSS
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(TX_EN VSS) %vd(TXD VSS) %vd(MOD VSS)]
+ [clk_d rst_n_d tx_en_d txd_d mod_d] answer_adc
alogic [clk_d rst_n_d tx_en_d txd_d mod_d] [modx_d etu_d] answer_vvp
aoutputs [modx_d etu_d] [MODX ETU] answer_dac
.model answer_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model answer_vvp d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
.model answer_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
.ends answer
"""


def views(out):
    """make logic: the flow's synthesised netlist and its two SPICE views."""
    out = out.resolve()
    netlist = synthesise(out / "synth")
    shutil.copyfile(netlist, out / "answer.v")

    # d_cosim takes the ports in the module's own order
    ports = cellnet.parse((out / "answer.v").read_text())[1]
    if ports != PORTS:
        raise LogicError(f"the netlist's ports are {' '.join(ports)}, the views need {' '.join(PORTS)}")
    vvp = out / "answer_cosim.vvp"
    compile_vvp([out / "answer.v"], "answer", vvp, out / "answer_cosim_compile.log")
    (out / "answer_cosim.spice").write_text(COSIM.replace("{vvp}", str(vvp)))
    library = cellnet.kit_ports(CELL_SPICE.read_text())
    cells = cellnet.convert((out / "answer.v").read_text(), library, order=PORTS)
    (out / "answer_cells.spice").write_text(
        "* answer logic as the kit's transistor cells (sg13g2_stdcell.spice), from the flow's synthesised netlist\n" + cells)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("sim", "flow", "views"):
        print(__doc__, file=sys.stderr)
        return 2
    action, folder = argv
    try:
        {"sim": bench_sim, "flow": bench_flow, "views": views}[action](Path(folder))
    except (LogicError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
