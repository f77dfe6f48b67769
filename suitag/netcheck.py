"""Netlist rules of the project's cells and top level, then one ngspice elaboration of the whole chip."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PORTS = {
    "rectifier": "LA LB VRECT VSS",
    "limiter": "LA LB VRECT VREF IBIAS ISENSE VDD DOUT VSS",
    "reference": "VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG VSS",
    "bandgap": "VRECT IBIAS VREF VSS",
    "regulator": "VRECT VREF IBIAS VDD VSS",
    "por": "VDD VRECT VREF IBIAS RST_N VSS",
    "ask_demod": "VRECT ISENSE VREF VDD IBIAS RST_N DOUT VSS",
    "load_mod": "LA LB VRECT VDD MOD VSS",
    "clock_extract": "LA LB VRECT VDD VSS CLK",
    "rfid_afe": "LA LB VRECT VDD MOD RST_N DOUT CLK VSS",
}
TOP_PINS = ("la", "lb", "vrect", "vdd", "mod", "rst_n", "dout", "clk")
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KIT_OTHER = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic", "npn13G2", "npn13G2l", "npn13G2v", "pnpMPA", "ntap1", "ptap1"}
MOS_AREAS = ("as", "ad", "ps", "pd")


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((len(lines), line.strip()))
    return [line for _, line in lines]


def subcircuits(text):
    """Each .subckt as (name, ports, body lines)."""
    found, current = [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} has no .ends before {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            raise ValueError(f"line outside any subcircuit: {line[:60]}")
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def rule_faults(text, own, kit_cells=frozenset()):
    """Faults against the project's rules, for a file of subcircuits; own names the project's subcircuits and
    kit_cells the kit's standard cells, which carry their own junction areas."""
    faults = []
    for name, ports, body in subcircuits(text):
        if name in PORTS and " ".join(ports) != PORTS[name]:
            faults.append(f"{name}: ports {' '.join(ports)}, expected {PORTS[name]}")
        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind != "X":
                faults.append(f"{name}: {words[0]} is a bare element; devices come from the kit")
                continue
            params = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model in own:
                if "m" in params:
                    faults.append(f"{name}: {words[0]} puts m= on the project's own {model}")
            elif model in KIT_MOS:
                missing = [key for key in MOS_AREAS if key not in params]
                if missing:
                    faults.append(f"{name}: {words[0]} has no {', '.join(missing)}")
            elif model not in KIT_OTHER and model not in kit_cells:
                faults.append(f"{name}: {words[0]} uses {model}, neither the kit's nor the project's")
    return faults


def kit_cell_names(pdk_root):
    path = Path(pdk_root, STDCELL_SPICE)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's standard cells are missing")
    return frozenset(name for name, _, _ in subcircuits(path.read_text()))


def elaborate(files, pdk_root):
    models = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
        libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
        deck = ["elaboration of the front end"] + [f".lib {models / lib} {section}" for lib, section in libs]
        deck += [f".include {Path(pdk_root, STDCELL_SPICE)}"]
        deck += [f".include {Path(path).resolve()}" for path in files]
        deck += [f"Xdut {' '.join(TOP_PINS)} 0 rfid_afe"] + [f"R{node} {node} 0 1g" for node in TOP_PINS]
        deck += [".control", "op", "echo elaborated", ".endc", ".end"]
        Path(folder, "check.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                env={**os.environ, "SPICE_USERINIT_DIR": folder, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    errors = [line for line in log.split("\n") if re.search(r"^\s*(error|fatal)|could not find|unknown subckt", line, re.I)]
    if result.returncode != 0 or "elaborated" not in log or errors:
        return errors or [f"ngspice exited {result.returncode} without elaborating"]
    return []


def main(argv=None):
    args = list(argv if argv is not None else sys.argv[1:])
    logic = []
    while "--logic" in args:
        index = args.index("--logic")
        logic += args[index + 1:index + 2]
        del args[index:index + 2]
    folders = args or ["cells", "top"]
    files = sorted(path for folder in folders for path in Path(folder).glob("*.spice"))
    if not files:
        print("netcheck: no netlists found", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        kit_cells = kit_cell_names(pdk_root)
        logic_texts = {Path(path): Path(path).read_text() for path in logic}
    except (OSError, ValueError) as error:
        print(f"netcheck: {error}", file=sys.stderr)
        return 2
    texts = {path: path.read_text() for path in files}
    own = set()
    faults = []
    for path, text in logic_texts.items():
        try:
            own.update(name for name, _, _ in subcircuits(text))
        except ValueError as error:
            faults.append(f"{path}: {error}")
    for path, text in texts.items():
        try:
            own.update(name for name, _, _ in subcircuits(text))
        except ValueError as error:
            faults.append(f"{path}: {error}")
    for path, text in texts.items():
        if not any(fault.startswith(f"{path}:") for fault in faults):
            faults += [f"{path}: {fault}" for fault in rule_faults(text, own, kit_cells)]
    absent = sorted(set(PORTS) - own)
    faults += [f"no subcircuit {name}" for name in absent]
    if not faults:
        faults += elaborate(list(logic_texts) + files, pdk_root)
    for fault in faults:
        print(f"netcheck: {fault}", file=sys.stderr)
    print(f"netcheck: {len(files)} netlists, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
