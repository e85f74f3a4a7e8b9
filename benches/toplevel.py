"""Decks around the altinject top level, shared by the injection and loop benches."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent))

from measure import kit  # noqa: E402

STDCELL = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BEHAVIOURAL = HERE / "behavioural"
PORTS = "ref op on b5 b4 b3 b2 b1 b0 inj_en cp_en pre acq up_acq dn_acq sign_c sign_e d16 d4 refo vdd 0"
LOGIC_LOADS = ("sign_c", "sign_e", "d16", "d4", "refo")
PUMP_SOURCE = "vdrv_cp_en"
INJECTION_NETWORK = BEHAVIOURAL / "injection_network.spice"
DIVIDER = "div2_cml"
# The divider's latches are exactly symmetric, so a noiseless run can hold them balanced. Latch 1
# starts 100 mV apart about its balanced level, which sits 0.174 to 0.180 V under vdd at every corner.
DIVIDER_START = {"a_p": -0.13, "a_n": -0.23}


class TopError(RuntimeError):
    pass


def bits(code):
    if not 0 <= code < 64:
        raise TopError(f"band code {code} outside 0 to 63")
    return {f"b{index}": (code >> index) & 1 for index in range(6)}


def driver(net, level, vdd, step_at=None):
    """Logic net driven by a kit inverter, held at level or stepping to it at step_at."""
    if step_at is None:
        source = f"vdrv_{net} {net}_in 0 {vdd * (1 - level):.4f}"
    else:
        start, end = vdd * level, vdd * (1 - level)
        source = (f"vdrv_{net} {net}_in 0 pwl(0 {start:.4f} {step_at:.9e} {start:.4f} "
                  f"{step_at + 30e-12:.9e} {end:.4f})")
    return f"{source}\nxdrv_{net} {net} {net}_in vdd 0 sg13g2_inv_1"


def variant(name, replace, parameters=None):
    """The product's top level under another name, with some instances' cells replaced.

    parameters maps a replacement cell to the instance parameters it is given."""
    parameters = parameters or {}
    text = kit.level("altinject").read_text()
    body = text[text.index(".subckt altinject"):text.index(".ends altinject")]
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in replace:
            fields[-1] = replace[fields[-1]]
            if fields[-1] in parameters:
                fields.append(parameters[fields[-1]])
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines).replace(".subckt altinject", f".subckt {name}", 1) + f"\n.ends {name}\n"


def internal_nodes(cell, netlist):
    """Nets of a cell that are not its ports, as its instance lines in netlist name them."""
    lines = []
    for line in Path(netlist).read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise TopError(f"{netlist} holds no single .subckt {cell}")
    ports = set(lines[heads[0]].split()[2:])
    found = []
    for line in lines[heads[0] + 1:]:
        if line.startswith(".ends"):
            return found
        fields = [field for field in line.split(";")[0].split() if "=" not in field]
        if not fields or not fields[0].startswith("x"):
            continue
        for node in fields[1:-1]:
            if node not in ports and node not in found:
                found.append(node)
    raise TopError(f"{netlist}: .subckt {cell} has no .ends")


def divider_start(instance, vdd):
    """.ic values that start a div2_cml instance, named by its hierarchical path, out of balance."""
    return {f"v({instance}.{node})": vdd + offset for node, offset in DIVIDER_START.items()}


def divider_instances(top, models=""):
    """Instances of div2_cml in a top level, which models defines or else the altinject level."""
    text = models.lower()
    head = f".subckt {top.lower()} "
    if head not in text:
        if top != "altinject":
            raise TopError(f"no .subckt {top} to look for {DIVIDER} in")
        text = kit.level("altinject").read_text().lower()
    body = text[text.index(head):]
    if f".ends {top.lower()}" not in body:
        raise TopError(f".subckt {top} has no .ends")
    body = body[:body.index(f".ends {top.lower()}")]
    found = []
    for line in body.replace("\n+", " ").splitlines()[1:]:
        fields = [field for field in line.split(";")[0].split() if "=" not in field]
        if fields and fields[0].startswith("x") and fields[-1] == DIVIDER:
            found.append(fields[0])
    return found


def deck(setup, top, code, enable_at, stop, step, models="", tstart=0.0, saved=(),
         reference_delay=0.5e-9, reference_hz=400e6, initial=None, title=None, control=True, pump_at=None):
    """A deck around one variant of the top level. The reference runs from reference_delay, so
    the detectors load the tank as they do in lock; with reference_hz None it is held high.
    inj_en steps high at enable_at (or is high from the start where that is 0) and cp_en at pump_at (by default with it), or with pump_at "held"
    cp_en stays low on a source that a paused run alters (PUMP_SOURCE). initial holds .ic
    values; a 1 mV imbalance starts the tank, and DIVIDER_START every div2_cml on transistors.
    Without control the deck is left for a paused run to drive."""
    vdd = setup.vdd
    if reference_hz is None:
        reference = f"vref ref_src 0 {vdd}"
    else:
        period = 1 / reference_hz
        reference = f"vref ref_src 0 pulse(0 {vdd} {reference_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
    lines = [title or f"* altinject, {top}", setup.source(),
             f".include {kit.level('vco')}", f".include {kit.level('altinject')}",
             f".include {STDCELL}", f".include {BEHAVIOURAL / 'dividers.spice'}",
             f".include {BEHAVIOURAL / 'fit_stubs.spice'}", f".include {INJECTION_NETWORK}", models,
             f"vdd vdd 0 {vdd}",
             reference, "rref ref_src ref 50"]
    logic = dict(bits(code), pre=0, acq=0, up_acq=0, dn_acq=0)
    lines += [driver(net, level, vdd) for net, level in logic.items()]
    # inj_en high from the start holds the amplitude loop at its slow speed through the operating point
    lines.append(driver("inj_en", 1, vdd, step_at=enable_at if enable_at > 0 else None))
    if pump_at == "held":
        lines.append(driver("cp_en", 0, vdd))
    else:
        lines.append(driver("cp_en", 1, vdd, step_at=enable_at if pump_at is None else pump_at))
    lines.append(f"xdut {PORTS} {top}")
    lines += ["cload_p op 0 60f", "cload_n on 0 60f"]
    lines += [f"xload_{net} load_{net} {net} vdd 0 sg13g2_inv_1" for net in LOGIC_LOADS]
    values = {"v(xdut.tp)": vdd + 0.5e-3, "v(xdut.tn)": vdd - 0.5e-3}
    for instance in divider_instances(top, models):
        values.update(divider_start(f"xdut.{instance}", vdd))
    values.update(initial or {})
    lines.append(".ic " + " ".join(f"{node}={value:.6g}" for node, value in values.items()))
    lines.append(".option method=trap")
    if saved:
        lines.append(f".save {' '.join(saved)}")
    lines.append(f".tran {step:.4e} {stop:.6e} {tstart:.6e} {step:.4e}")
    if control:
        lines.append(".control\nrun\nset filetype=binary\nwrite run.raw\n.endc")
    lines.append(".end\n")
    return "\n".join(lines)
