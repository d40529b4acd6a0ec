import argparse
import dataclasses
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent

# clock_monitor's integrator nodes
INTEGRATORS = ("stuck_low", "stuck_high")
CONTROLLER_REGS = ("en_meta", "en_sync", "flag_meta", "flag_mid", "flag_sync", "drv_en_b")
# Nodes of each flop that carry Q and its complement. Both latches are set, so the .ic
# holds at either clock level at t=0.
FLOP_NODES = {"sg13g2_dfrbpq_1": (("net5", "net4"), ("net2", "net1", "net6"))}
IC_TOLERANCE_V = 5e-3


class EnableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Window:
    name: str
    flo: float
    stop: float
    instant: str
    controller: dict
    en: int  # EN pin level, held through the window
    ring: str = "000011"  # ring state at t=0, CK low
    theta: float = 0
    lo_per_bb: int = 32
    rst: tuple = ()  # (rise, fall) pulses
    clock: float = 0
    holds_drv_en: bool = False  # drv_en must stay high
    pulses: bool = False  # the six LO inputs of the core are recorded and their pulses judged


RUNNING = {"en_meta": 1, "en_sync": 1, "flag_meta": 0, "flag_mid": 0, "flag_sync": 0, "drv_en": 1}
BEFORE_DRV_OFF = {"en_meta": 0, "en_sync": 0, "flag_meta": 1, "flag_mid": 1, "flag_sync": 1, "drv_en": 1}
BEFORE_DRV_ON = {"en_meta": 1, "en_sync": 1, "flag_meta": 0, "flag_mid": 0, "flag_sync": 0, "drv_en": 0}
RAMPING = {"en_meta": 0, "en_sync": 0, "flag_meta": 0, "flag_mid": 0, "flag_sync": 0, "drv_en": 1}

# Every window holds the ring by .ic rather than by the spectrum benches' RST preset: from
# the preset's operating point every switch opens for about three clocks while the chokes
# carry their running current, and the drains ring to 3.6 V (tt). The pattern 000011 puts
# P0's rise at the first clock edge, so the controller acts within 1 ns, and at theta 0 its
# two paths draw no differential current.
WINDOWS = (
    Window("running", 50e6, 30e-9, "running", RUNNING, 1),
    Window("en_off_50m", 50e6, 34e-9, "off_edge", BEFORE_DRV_OFF, 0, rst=((19e-9, 20e-9),), pulses=True),
    Window("en_off_500m", 500e6, 8e-9, "off_edge", BEFORE_DRV_OFF, 0, pulses=True),
    Window("en_on", 50e6, 22e-9, "off", BEFORE_DRV_ON, 1, pulses=True),
    Window("rst_ramp", 50e6, 16e-9, "mid_ramp", RAMPING, 0, rst=((1e-9, 2e-9), (5e-9, 8e-9)), holds_drv_en=True),
    Window("clock_restart", 50e6, 15e-9, "stopped", RUNNING, 1, clock=2e-9),
    Window("late_clock", 50e6, 15e-9, "powerup", RUNNING, 1, ring="111000", clock=2e-9),
    Window("rst_peak", 50e6, 20e-9, "running", RUNNING, 1, lo_per_bb=320, rst=((1e-9, 4e-9),)),
)
REFERENCE = "running"

# bias circuit runs: (supply at t=0 as a fraction of vdd, bias_en fall, stop, integrators from 0 V)
STATE_RUNS = {
    "powerup": (0, 1, 2e-6, False),
    "ramp": (1, 20e-9, 3e-6, True),
    "stop": (1, 1, 10e-6, True),
}
# instant: (run, time as an expression of the run's vectors)
INSTANTS = {
    "powerup": ("powerup", "tstop - 100n"),
    "running": ("ramp", "ten_off - 10n"),
    "mid_ramp": ("ramp", "(ten_off + t_low)/2"),
    "off_edge": ("ramp", "t_low + 3*tlo"),
    "off": ("ramp", "tstop - 1n"),
    "stopped": ("stop", "tstop - 1n"),
}

STATE_DECK = """\
pohx6 enable bench, bias circuit run {run}
.include {header}
.include {netlist}
.param flo=50e6 theta=0 supply_start={supply_start} ten_off={ten_off:g} tstop={tstop:g}
.include {root}/benches/enable_state.inc
{ics}
.control
save {saves}
tran 1n $&tstop 0 5n
let t_low = -1
let vhalf = v(vdd)[length(v(vdd))-1]/2
if ten_off lt tstop
  let low_max = vecmax(v(gates_low))
  if low_max lt vhalf
    echo "state failed: gates_low never rose after bias_en fell"
    quit
  end
  meas tran t_low when v(gates_low)=$&vhalf rise=1 from=$&ten_off
  if t_low + 3*tlo ge tstop - 1n
    echo "state failed: gates_low rose too late for the off state"
    quit
  end
end
{measures}
.endc
.end
"""

WINDOW_DECK = """\
pohx6 enable bench, window {name}
.include {header}
.include {netlist}
.include {top}
.param flo={flo} lo_per_bb={lo_per_bb} theta={theta} tclock={clock}
.include {root}/benches/enable.inc
{sources}
{ics}
.control
save {saves}
tran 10p {stop} 0 {tmax}
{checks}
set wr_singlescale
set wr_vecnames
wrdata drains.txt v(outp) v(outn) {traces}
.endc
.end
"""


# NETLISTS

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{lower-case name: (ports, [(instance, nodes, model)])} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = (fields[2:], [])
            found[fields[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            current[1].append((fields[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()))
    return found


def instance_of(circuits, parent, model):
    """The one instance of model inside parent, as (instance name, {port: net})."""
    if parent not in circuits:
        raise EnableError(f"no .subckt {parent} found")
    hits = [item for item in circuits[parent][1] if item[2] == model]
    if len(hits) != 1:
        raise EnableError(f"{parent} holds {len(hits)} instances of {model}, not one")
    name, nodes, _ = hits[0]
    if model not in circuits:
        raise EnableError(f"no .subckt {model} found")
    ports = [port.lower() for port in circuits[model][0]]
    if len(ports) != len(nodes):
        raise EnableError(f"{name} in {parent} has {len(nodes)} nodes, {model} has {len(ports)} ports")
    return name, dict(zip(ports, nodes))


def inner_nets(circuits, model):
    """Nets of a subcircuit that are not its ports."""
    ports = {port.lower() for port in circuits[model][0]}
    nets = []
    for _, nodes, _ in circuits[model][1]:
        nets += [node for node in nodes if node not in ports and node not in ("0", "vss", "vdd") and node not in nets]
    return nets


def settable_nets(circuits, model):
    """Inner nets that an .ic can hold. Under KLU, ngspice rejects an .ic on a net that
    joins only rppd resistors, so those midpoints are left to the operating point."""
    touching = {}
    for _, nodes, device in circuits[model][1]:
        for node in nodes:
            touching.setdefault(node, set()).add(device)
    return [net for net in inner_nets(circuits, model) if touching[net] != {"rppd"}]


@dataclasses.dataclass
class Layout:
    """Where the bias nodes sit in the fixture and in the IP, and the IP's instance paths."""

    bias_inner: list
    bias_ports: dict  # bias_gen port: (fixture net, IP net)
    fixture_monitor: str
    analog: str
    bias: str
    monitor: str
    lo: str
    drivers: list
    controller: str
    flops: dict  # register: (instance, model)


def layout(netlist_text, top_text, fixture_text):
    cells = subcircuits(netlist_text)
    top = subcircuits(top_text) | cells
    fixture = subcircuits(".subckt fixture_top\n" + fixture_text + "\n.ends\n") | cells
    for needed in ("bias_gen", "clock_monitor", "gates_low", "pohx6_ctrl", "lo_gen"):
        if needed not in cells:
            raise EnableError(f"the bench's netlist has no .subckt {needed}")
    analog, _ = instance_of(top, "pohx6", "pohx6_analog")
    controller, _ = instance_of(top, "pohx6", "pohx6_ctrl")
    bias, bias_nets = instance_of(top, "pohx6_analog", "bias_gen")
    monitor, _ = instance_of(top, "pohx6_analog", "clock_monitor")
    lo, _ = instance_of(top, "pohx6_analog", "lo_gen")
    drivers = [name for name, _, model in top["pohx6_analog"][1] if model == "lo_drv"]
    fixture_bias, fixture_nets = instance_of(fixture, "fixture_top", "bias_gen")
    fixture_monitor, _ = instance_of(fixture, "fixture_top", "clock_monitor")
    if fixture_bias != "xbias":
        raise EnableError("the bias fixture's bias_gen must be XBIAS")
    missing = [node for node in INTEGRATORS if node not in inner_nets(cells, "clock_monitor")]
    if missing:
        raise EnableError(f"clock_monitor has no integrator node {', '.join(missing)}")
    # bias_en is the monitor's logic output; it follows from the controller's state
    ports = {port: (fixture_nets[port], bias_nets[port]) for port in bias_nets if port not in ("vdd", "vss", "bias_en")}
    if "ramp" not in ports:
        raise EnableError("bias_gen has no RAMP port")
    flops = {}
    for name, nodes, model in cells["pohx6_ctrl"][1]:
        if model.startswith("sg13g2_df"):
            q = nodes[[port.lower() for port in cells[model][0]].index("q")]
            flops[q] = (name, model)
    missing = [reg for reg in CONTROLLER_REGS if reg not in flops]
    if missing:
        raise EnableError(f"pohx6_ctrl has no flop driving {', '.join(missing)}")
    unknown = {flops[reg][1] for reg in CONTROLLER_REGS} - set(FLOP_NODES)
    if unknown:
        raise EnableError(f"no .ic map for the flop cell {', '.join(sorted(unknown))}")
    return Layout(settable_nets(cells, "bias_gen"), ports, fixture_monitor, analog, bias, monitor, lo, drivers,
                  controller, flops)


# BIAS CIRCUIT STATES

def state_nodes(place):
    """{state deck node: name in the state table}."""
    nodes = {f"xbias.{net}": f"bias.{net}" for net in place.bias_inner}
    nodes |= {fixture: f"port.{port}" for port, (fixture, _) in place.bias_ports.items()}
    nodes |= {f"{place.fixture_monitor}.{net}": f"integrator.{net}" for net in INTEGRATORS}
    return nodes


def state_deck(run, place, header, netlist, vdd):
    supply, ten_off, tstop, cleared = STATE_RUNS[run]
    measures = []
    for instant, (owner, time) in INSTANTS.items():
        if owner != run:
            continue
        measures.append(f"let t_{instant} = {time}")
        for node, name in state_nodes(place).items():
            measures += ["let value = -999", f"meas tran value find v({node}) at=$&t_{instant}",
                         f'echo "state {instant} {name} $&value"']
    ics = "\n".join(f".ic v({place.fixture_monitor}.{net})=0" for net in INTEGRATORS) if cleared else ""
    saves = " ".join(f"v({node})" for node in state_nodes(place)) + " v(gates_low) v(vdd)"
    return STATE_DECK.format(run=run, header=header, netlist=netlist, root=ROOT, supply_start=supply * vdd,
                             ten_off=ten_off, tstop=tstop, ics=ics, saves=saves, measures="\n".join(measures))


def bias_states(run_dir, place, header, netlist, pdk_root, vdd):
    """{instant: {name: volts}} from the bias circuit's runs, and their CPU seconds."""
    states, seconds = {}, 0.0
    for run in STATE_RUNS:
        log, cost = simulate(run_dir, f"state_{run}", state_deck(run, place, header, netlist, vdd), pdk_root)
        states |= parse_states(log, list(state_nodes(place).values()),
                               [instant for instant, (owner, _) in INSTANTS.items() if owner == run])
        seconds += cost
    return states, seconds


STATE_LINE = re.compile(r"^state (\S+) (\S+) (\S+)\s*$")


def parse_states(log, names, instants):
    """{instant: {name: volts}} from a state deck's log; every instant must hold every name."""
    if "state failed" in log:
        raise EnableError("the bias circuit: " + log[log.index("state failed"):].splitlines()[0])
    states = {instant: {} for instant in instants}
    for line in log.splitlines():
        if not line.startswith("state "):
            continue
        match = STATE_LINE.match(line)
        if not match or match[1] not in states:
            raise EnableError(f"unreadable state line: {line.strip()[:80]!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise EnableError(f"unreadable state line: {line.strip()[:80]!r}") from None
        if not np.isfinite(value) or value < -0.5:
            raise EnableError(f"the bias circuit gave no value of {match[2]} at {match[1]}")
        states[match[1]][match[2]] = value
    for instant, values in states.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise EnableError(f"the state at {instant} lacks {', '.join(missing[:3])}")
    return states


# WINDOWS

def pwl(level, edges, vdd, edge=125e-12):
    """A PWL from a level at t=0 and the times at which it toggles."""
    points, value = [(0, level * vdd)], level
    for time in edges:
        points.append((time, value * vdd))
        value = 1 - value
        points.append((time + edge, value * vdd))
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def initial_conditions(window, place, state, vdd):
    """{node: volts} that the window starts from."""
    ics = {}
    values = state[window.instant]
    for port, (_, net) in place.bias_ports.items():
        ics[f"xdut.{place.analog}.{net}"] = values[f"port.{port}"]
    for net in place.bias_inner:
        ics[f"xdut.{place.analog}.{place.bias}.{net}"] = values[f"bias.{net}"]
    # with the clock running at t=0 the integrators start empty, as they run
    for net in INTEGRATORS:
        ics[f"xdut.{place.analog}.{place.monitor}.{net}"] = values[f"integrator.{net}"] if window.clock > 0 else 0.0

    registers = dict(window.controller)
    registers["drv_en_b"] = 1 - registers.pop("drv_en")
    for reg, level in registers.items():
        instance, model = place.flops[reg]
        true_nodes, false_nodes = FLOP_NODES[model]
        ics[f"xdut.{place.controller}.{reg}"] = level * vdd
        for node in true_nodes:
            ics[f"xdut.{place.controller}.{instance}.{node}"] = level * vdd
        for node in false_nodes:
            ics[f"xdut.{place.controller}.{instance}.{node}"] = (1 - level) * vdd

    analog = f"xdut.{place.analog}"
    lo = f"{analog}.{place.lo}"
    for k, bit in enumerate(window.ring):
        ics[f"{lo}.q{k}"] = int(bit) * vdd
        ics[f"{lo}.qb{k}"] = (1 - int(bit)) * vdd
    for node, level in (("s1", 0), ("s1b", 1), ("s2", 0), ("s2b", 1), ("pre", 0), ("preb", 1)):
        ics[f"{lo}.{node}"] = level * vdd
    enable = window.controller["drv_en"]
    for stage in ("e1", "e2"):
        ics[f"{lo}.{stage}"] = enable * vdd
        ics[f"{lo}.{stage}b"] = (1 - enable) * vdd
        ics[f"{lo}.x{stage}.x"] = (1 - enable) * vdd
        ics[f"{lo}.x{stage}.y"] = enable * vdd
    for driver in place.drivers:
        ics[f"{analog}.{driver}.en"] = enable * vdd
        ics[f"{analog}.{driver}.enb"] = (1 - enable) * vdd
    return ics


def window_deck(window, place, state, header, netlist, top, vdd):
    ics = initial_conditions(window, place, state, vdd)
    edges = [time for pulse in window.rst for time in pulse]
    sources = "\n".join([f"VRST srst 0 {pwl(0, edges, vdd)}", f"VEN sen 0 {window.en * vdd:g}"])
    ic_lines = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in ics.items())
    checks = []
    for number, node in enumerate(ics):
        checks += [f"let ic{number} = v({node})[0]", f'echo "ic {node} $&ic{number}"']
    traces = [f"v(xdut.{place.analog}.{place.bias_ports['ramp'][1]})", "v(xdut.drv_en)", "v(xdut.bias_en)"]
    if window.pulses:
        traces += [f"v(xdut.{place.analog}.l{phase})" for phase in range(6)]
    saves = " ".join(["v(outp) v(outn)", *traces, *(f"v({node})" for node in ics)])
    deck = WINDOW_DECK.format(
        name=window.name, header=header, netlist=netlist, top=top, root=ROOT, flo=f"{window.flo:g}",
        lo_per_bb=window.lo_per_bb, theta=f"{window.theta:g}", clock=f"{window.clock:g}", sources=sources,
        ics=ic_lines, saves=saves, stop=f"{window.stop:g}", tmax=f"{1 / (60 * window.flo):.4g}",
        checks="\n".join(checks), traces=" ".join(traces))
    return deck, ics


IC_LINE = re.compile(r"^ic (\S+) (\S+)\s*$")


def check_ics(log, ics, tolerance=IC_TOLERANCE_V):
    """Every .ic node must read its value at t=0; the worst deviation in volts."""
    if re.search(r"IC on non-existent node", log, re.I):
        raise EnableError("an .ic names a node that the circuit lacks: " +
                          re.search(r".*IC on non-existent node.*", log, re.I)[0].strip())
    read = {}
    for line in log.splitlines():
        if line.startswith("ic "):
            match = IC_LINE.match(line)
            try:
                read[match[1]] = float(match[2])
            except (TypeError, ValueError):
                raise EnableError(f"unreadable .ic check: {line.strip()[:80]!r}") from None
    worst = 0.0
    for node, volts in ics.items():
        if node not in read:
            raise EnableError(f"no t=0 value of {node}")
        error = abs(read[node] - volts)
        if not error <= tolerance:
            raise EnableError(f"the .ic of {node} did not take: {read[node]:.4f} V at t=0, not {volts:.4f} V")
        worst = max(worst, error)
    return worst


def drain_peak(path):
    """Highest drain voltage of either side in a wrdata record of v(outp) and v(outn)."""
    table = ngspice.read_table(path, ("v(outp)", "v(outn)"), EnableError)
    return float(max(table["v(outp)"].max(), table["v(outn)"].max()))


def lowest(path, column):
    """Lowest sample of one column of a window's record."""
    return float(ngspice.read_table(path, (column,), EnableError)[column].min())


def rises_mv(peaks, reference=REFERENCE):
    """Each window's peak over the reference window's, in mV."""
    if reference not in peaks:
        raise EnableError(f"no {reference} window to compare against")
    return {name: 1e3 * (peak - peaks[reference]) for name, peak in peaks.items() if name != reference}


def worst(rises):
    """(name, mV) of the largest rise."""
    if not rises:
        raise EnableError("no window to judge")
    name = max(rises, key=lambda key: rises[key])
    return name, rises[name]


def shortest_pulse(time, volts, level):
    """Width of the shortest pulse below level that both starts and ends inside the record,
    or None when there is none. The core's LO inputs are active low."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.size != volts.size or not np.all(np.diff(time) > 0):
        raise EnableError("an LO record is empty, unequal or not in time order")
    low = volts < level
    edges = np.flatnonzero(np.diff(low.astype(int)))

    def crossing(k):
        return time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])

    widths, start = [], None
    for k in edges:
        if low[k + 1]:
            start = crossing(k)
        elif start is not None:
            widths.append(crossing(k) - start)
    return min(widths) if widths else None


def pulse_fraction(path, columns, period, vdd):
    """Shortest whole LO pulse of the six phases as a share of the nominal third of a period."""
    table = ngspice.read_table(path, ("time", *columns), EnableError)
    found = [shortest_pulse(table["time"], table[column], vdd / 2) for column in columns]
    found = [width for width in found if width is not None]
    if not found:
        raise EnableError("no whole LO pulse in the window")
    return min(found) / (period / 3)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(run_dir, name, deck, pdk_root, outputs=()):
    before = cpu_seconds()
    log = ngspice.run(run_dir, name, deck, pdk_root, outputs=outputs)
    return log, cpu_seconds() - before


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enable_bench")
    parser.add_argument("--top", default="spice/pohx6.spice", help="the IP's top netlist")
    parser.add_argument("--windows", default="", help="comma-separated subset; the reference always runs")
    args = parser.parse_args(argv)
    try:
        run_dir, header, netlist, pdk_root, vdd = (os.environ[name] for name in (
            "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SIGNOFF_VDD"))
    except KeyError as error:
        print(f"enable_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    run_dir, vdd, top = Path(run_dir), float(vdd), (ROOT / args.top).resolve()
    wanted = set(args.windows.split(",")) - {""}
    unknown = wanted - {window.name for window in WINDOWS}
    if unknown:
        print(f"enable_bench: no window {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    chosen = [window for window in WINDOWS if not wanted or window.name in wanted | {REFERENCE}]
    try:
        place = layout(Path(netlist).read_text(), top.read_text(), (ROOT / "benches/bias_fixture.inc").read_text())
        states, seconds = bias_states(run_dir, place, header, netlist, pdk_root, vdd)
        print(f"cpu_s_states = {seconds:.1f}")

        peaks, total = {}, seconds
        for window in chosen:
            deck, ics = window_deck(window, place, states, header, netlist, top, vdd)
            log, seconds = simulate(run_dir, window.name, deck, pdk_root, outputs=("drains.txt",))
            deviation = check_ics(log, ics)
            peaks[window.name] = drain_peak(run_dir / "drains.txt")
            if window.pulses:
                columns = [f"v(xdut.{place.analog}.l{phase})" for phase in range(6)]
                share = pulse_fraction(run_dir / "drains.txt", columns, 1 / window.flo, vdd)
                print(f"pulse_share_{window.name} = {share:.3f}")
                print(f"lo_pulse_share = {share:.3f}")
            if window.holds_drv_en:
                print(f"drv_en_min_v_{window.name} = {lowest(run_dir / 'drains.txt', 'v(xdut.drv_en)'):.3f}")
            (run_dir / "drains.txt").rename(run_dir / f"drains_{window.name}.txt")
            total += seconds
            print(f"peak_v_{window.name} = {peaks[window.name]:.4f}")
            print(f"cpu_s_{window.name} = {seconds:.1f}")
            print(f"ic_error_mv_{window.name} = {1e3 * deviation:.3f}")
        rises = rises_mv(peaks)
    except (EnableError, ngspice.SimulationError, OSError) as error:
        print(f"enable_bench: {error}", file=sys.stderr)
        return 1

    for name, rise in rises.items():
        print(f"rise_mv_{name} = {rise:.1f}")
    for rise in rises.values():
        print(f"drain_rise_mv = {rise:.1f}")
    _, rise = worst(rises)
    print(f"worst_rise_mv = {rise:.1f}")
    print(f"cpu_s_total = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
