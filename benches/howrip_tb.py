"""Decks around a leaf (corechan, iochan) or the delivered cell howrip, and the runs behind
the command benches. The sources, loads and their reasons stand beside each line of deck()."""
import concurrent.futures
import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import wave  # noqa: E402

CLK_PERIOD = 100e-9
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = {
    "flag": "v(flag)",
    "clk": "v(clk)",
    "iavdd": "i(vdd)",
    "ivref": "i(vref)",
    "flag2": "v(flag2)",
}
INNER = {"vd": ("vd",), "vth": ("vth",), "vom": ("xk", "vom"), "vor": ("xk", "vor"),
         "inm": ("inm",)}


class BenchError(RuntimeError):
    """A simulation failed or printed something that cannot be read."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return v


def corner():
    """The corner that signoff runs: supply, temperature, sense rail. The I/O rail reaches the
    decks only as the header's vio parameter."""
    return {"vdd": float(env("SIGNOFF_VDD")), "temp": float(env("SIGNOFF_TEMP")),
            "vsense": float(os.environ.get("SIGNOFF_VSENSE") or env("SIGNOFF_VDD"))}


# the kit's corner libraries that a mismatch sample reads from their *_mismatch sections
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib")


def as_sample(text, seed):
    """A nominal header made into the mismatch sample that signoff draws with `seed`: the
    mismatch sections of the corner libraries and that seed."""
    if "_mismatch" in text:
        raise BenchError("the header is a mismatch sample already")
    for lib in MISMATCH_LIBS:
        text, k = re.subn(rf"(?m)^(\.lib\s+\S*/{re.escape(lib)}\s+)(\w+)\s*$",
                          lambda m: f"{m.group(1)}{m.group(2)}_mismatch", text)
        if k != 1:
            raise BenchError(f"header has no single .lib line of {lib}")
    text, k = re.subn(r"(?m)^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if k != 1:
        raise BenchError("header has no single seed option")
    return text


def header(vdd=None, temp=None):
    """signoff's header, with supply and temperature replaced where asked (trim at 27 C, 1.2 V).

    HOWRIP_SAMPLE=k makes a nominal run into mismatch sample k, for the records that run one
    chosen sample (make mismatch); signoff itself draws samples only from 1 up.
    """
    with open(env("SIGNOFF_HEADER")) as f:
        text = f.read()
    if os.environ.get("HOWRIP_SAMPLE"):
        text = as_sample(text, int(os.environ["HOWRIP_SAMPLE"]))
    if temp is not None:
        text, k = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if k != 1:
            raise BenchError("header has no single .temp line")
    if vdd is not None:
        for p in ("vdd", "vsense"):
            text, k = re.subn(rf"(?m)^\.param\s+{p}\s*=\s*\S+", f".param {p}={vdd:g}", text)
            if k != 1:
                raise BenchError(f"header has no single .param {p} line")
    return text


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    return [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]


def rising(clk_start, k):
    """Midpoint of the k-th rising CLK edge."""
    return clk_start + k * CLK_PERIOD + 0.5e-9


def falling(clk_start, k):
    """Midpoint of the k-th falling CLK edge."""
    return clk_start + k * CLK_PERIOD + 0.5 * CLK_PERIOD + 0.5e-9


def wells():
    """The drawn core's n-well junctions on its hold nodes and pair sources, in every channel
    of the cell.

    The MOS model and the extraction both leave them out, so they are added beside the
    cell from the sizes that layout/core.py drew.
    """
    path = os.path.join(ROOT, "build", "layout", "core_wells.spice")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing: run make layout")
    lines = [f".include {path}"]
    chans = ("core", "io") if dut()[0] == "howrip" else (channel(),)
    judged = list(_JUDGED)
    try:
        for k, ch in enumerate(chans):
            _JUDGED[:] = [ch]
            nodes = " ".join(node("xk", *n.split(".")) for n in ("vom", "vor", "xa.sa", "xa.sb"))
            lines.append(f"XWELLS{k} {nodes} 0 core_wells")
    finally:
        _JUDGED[:] = judged
    return "\n".join(lines)


_DUT = []

# the leaves, the channel that each holds, and its instance in the delivered cell
LEAVES = {"corechan": ("core", "xc"), "iochan": ("io", "xi")}
# the rail each channel watches (a corner parameter) and its trimmed trip at the sense pin:
# the I/O coupler divides by 4/11, so 137.5 mV there gives the core channel's 50 mV at IN
RAIL = {"core": "vsense", "io": "vio"}
TARGET = {"core": 0.050, "io": 0.1375}
# the delivered cell's joined VD net of each channel
VD_NET = {"core": "vd", "io": "vdio"}
_JUDGED = []


def dut():
    """(cell, flat) of the cell that signoff's netlist holds: a leaf (corechan or iochan) or
    the delivered howrip, and whether it is extracted, which makes it flat with x1/n named
    x1_n."""
    if not _DUT:
        with open(env("SIGNOFF_NETLIST")) as f:
            text = f.read().lower()
        found = [c for c in ("howrip", "corechan", "iochan")
                 if re.search(rf"(?m)^\.subckt\s+{c}\s", text)]
        if not found:
            raise BenchError("the netlist holds neither a leaf (corechan, iochan) nor howrip")
        if found[0] != "howrip" and len(found) > 1:
            raise BenchError("the netlist holds both leaves and no howrip")
        cell = found[0]
        inner = ["xc", "xk", "vom"] if cell == "howrip" else ["xk", "vom"]
        flat = re.search(r"\b" + "_".join(inner) + r"\b", text) is not None
        _DUT.append((cell, flat))
    return _DUT[0]


def judge(channel):
    """The channel that the bench judges on the delivered cell: its nets are the deck's
    sense, ibias, t4..t0 and flag, the other channel's sense2, ibias2, u4..u0 and flag2."""
    if channel not in RAIL:
        raise BenchError(f"no channel {channel}")
    _JUDGED[:] = [channel]


def channel():
    """The judged channel: a leaf's own, or on howrip the one that judge() chose (core by
    default)."""
    cell = dut()[0]
    if cell in LEAVES:
        return LEAVES[cell][0]
    return _JUDGED[0] if _JUDGED else "core"


def target():
    """The judged channel's trimmed trip at its sense pin, V peak."""
    return TARGET[channel()]


def scale():
    """Sense-pin amplitude over the core channel's for the same rectified output."""
    return TARGET[channel()] / TARGET["core"]


def node(*path):
    """The ngspice name of a net inside the judged channel, from its schematic path in the
    leaf (xk, vom)."""
    cell, flat = dut()
    if cell in LEAVES:
        if path == ("vd",):
            return "vd"      # a port: the bench's own net, which joins VDA and VD
        return "xdut." + ("_" if flat else ".").join(path)
    ch = channel()
    if path == ("vd",):
        return "xdut." + VD_NET[ch]
    return "xdut." + ("_" if flat else ".").join([LEAVES["iochan" if ch == "io" else "corechan"][1]]
                                                  + list(path))


def probe(name):
    """The vector that a probe name stands for."""
    if name in PROBES:
        return PROBES[name]
    if name in INNER:
        return f"v({node(*INNER[name])})"
    raise BenchError(f"no probe {name}")


def dut_line():
    """The instance under test: a leaf with VDA and VD joined, or howrip with the judged
    channel on the deck's first set of nets."""
    cell = dut()[0]
    if cell in LEAVES:
        return f"XDUT avdd 0 sense ibias vref clk t4 t3 t2 t1 t0 flag vd vd {cell}"
    own, other = ("sense", "ibias", "t4 t3 t2 t1 t0", "flag"), ("sense2", "ibias2", "u4 u3 u2 u1 u0", "flag2")
    core, io = (own, other) if channel() == "core" else (other, own)
    return (f"XDUT avdd 0 {core[0]} {core[1]} vref clk {core[2]} {core[3]} "
            f"{io[0]} {io[1]} {io[2]} {io[3]} howrip")


# 1 TOhm from every node to ground. The extraction leaves each rppd body a node of its own,
# held only through 1e15 Ohm, and with the 75 such nodes of the extracted macro the current
# bench's run took 125.7 s against 31.9 s (doc/design-notes.md). 1 TOhm takes 0.3 pA from a
# hold node that IL discharges with 10.75 nA. The DC bench of the diode (dtmos_dc.sp), whose
# currents are some 30 pA, runs without it.
RSHUNT = ".option rshunt=1e12"
# KLU, ngspice's sparse solver for large matrices: a sweep run on the extracted macro took
# 26.6 s against 29.7 s, its waveforms within 0.03 uV after 20 us. Transients only: KLU
# breaks .noise.
KLU = ".options klu"

# a trim pin is a flip-flop's output and its wire: 10 kOhm to one rail, 1 GOhm to the other,
# 50 fF. A search alters the two resistors, so the pin moves with a 0.5 ns edge, not a step
R_ON, R_OFF = "10k", "1e9"


def trim_pin(bit, value):
    """TRIM<bit> pulled up (value 1) or down (value 0); see trim_alter."""
    up, dn = (R_ON, R_OFF) if value else (R_OFF, R_ON)
    return (f"Rtu{bit} avdd t{bit} {up}\nRtd{bit} t{bit} 0 {dn}\n"
            f"XCT{bit} t{bit} 0 cparasitic c=50f")


def trim_alter(bit, value):
    """Control lines that set TRIM<bit> during a stopped transient."""
    up, dn = (R_ON, R_OFF) if value else (R_OFF, R_ON)
    return [f"alter rtu{bit} = {up}", f"alter rtd{bit} = {dn}"]


def other_pins(code, amp=0.0, freq=1.1e6, sense=None):
    """The other channel of howrip: its rail (a tone of peak `amp` at `freq` where asked, or
    the source `sense` on node senses2), bias, static trim pins at `code` and flag load."""
    rail = RAIL["io" if channel() == "core" else "core"]
    if sense is None:
        sense = f"Vs2 senses2 0 DC {{{rail}}}"
        if amp:
            sense += f" SIN({{{rail}}} {amp:g} {freq:g} 0 0 0)"
    trims = []
    for i, bit in enumerate(code_bits(code)):
        up, dn = (R_ON, R_OFF) if bit else (R_OFF, R_ON)
        k = 4 - i
        trims.append(f"Rou{k} avdd u{k} {up}\nRod{k} u{k} 0 {dn}\nXCU{k} u{k} 0 cparasitic c=50f")
    return "\n".join([sense, "Rs2 senses2 sense2 50", "Ib2 0 ibias2 1u", "Rib2 ibias2 0 100meg",
                      "XLD2 flag2b flag2 avdd 0 sg13g2_inv_1", "XWF2 flag2 0 cparasitic c=10f"]
                     + trims)


def deck(title, hdr, code, tstop, amp=0.0, freq=1e6, phase=0.0, t_on=0.0, clk_start=0.0,
         ripple_pp=0.0, ripple_delay=0.0, probes=("flag", "vd", "vth", "vom", "vor"),
         control="", tstep=None, analysis=None, trims=None, sense=None, klu=None, other=None,
         clock=None):
    """The text of one run's deck. `control` goes into .control after the transient, or
    after `analysis` where that replaces it. `trims` and `sense`, where given, replace the
    static TRIM pins (nodes t4..t0) and the SENSE source (node senses) of the judged channel;
    on howrip `other` holds the keyword arguments of other_pins() (code 16, quiet, by
    default). The clock starts at `clk_start`, low before it, so that the comparator rests in
    reset with its preamplifier loading VD and VTH as in operation and long settling runs
    spend no steps on edges that nothing reads. `clock`, where given, replaces the CLK source
    (node clks). The run starts from the DC operating point, the tones at their DC level, and
    never from uic. `klu` sets ngspice's
    KLU solver; by default it serves the transient of this deck and no other analysis."""
    # 20 points a tone period at most (a 50 MHz margin moved 0.14 mV at VD against 50 points),
    # 25 ns at 1 MHz (a settled margin moved 0.02 mV at VD against 10 ns), and 1 ns at least:
    # at 100 MHz the margin then moved 0.61 mV at VD against 0.5 ns, 0.03 dB of its trip
    tmax = tstep or min(25e-9, max(1e-9, 0.05 / freq))
    b = code_bits(code)
    if trims is None:
        trims = "\n".join(trim_pin(4 - i, bit) for i, bit in enumerate(b))
    if ripple_pp:
        h = ripple_pp / 2
        # the operating point is taken at the square's starting (low) level: no step at t = 0
        avdd = (f"Vdd avdds 0 DC {{vdd-{h:g}}} PULSE({{vdd-{h:g}}} {{vdd+{h:g}}} "
                f"{ripple_delay:g} 10n 10n 490n 1u)")
    else:
        avdd = "Vdd avdds 0 DC {vdd}"
    rail = RAIL[channel()]
    if sense is None:
        sense = f"Vs senses 0 DC {{{rail}}}"
        if amp and (t_on or phase):
            # a tone switched on at t_on at the given phase (a step of amp*sin(phase) there);
            # ngspice's SIN would hold amp*sin(phase) from t = 0 instead
            sense = (f"Bs senses 0 V = {rail} + (time >= {t_on:g} ? {amp:g}*sin(6.283185307*"
                     f"{freq:g}*(time - {t_on:g}) + {math.radians(phase):.9g}) : 0)")
        elif amp:
            sense += f" SIN({{{rail}}} {amp:g} {freq:g} 0 0 0)"
    if dut()[0] == "howrip":
        pair = other_pins(**{"code": 16, **(other or {})})
    elif other:
        raise BenchError("a leaf has no other channel")
    else:
        pair = ""
    saves = " ".join(probe(p) for p in probes)
    # A mismatch sample's draws follow the order of the devices in the deck, so the macro
    # comes before the trim pins' drivers (standard cells in the production step): it then
    # draws alike in every bench of one seed.
    return f"""* {title}
{hdr}
{RSHUNT}
{KLU if (analysis is None if klu is None else klu) else ""}
.include {env('SIGNOFF_NETLIST')}
.include {STDCELL}
{wells()}
{avdd}
Rdd avdds avdd 0.5
Vref vrefs 0 0.6
Rref vrefs vref 100
* 1 uA into the bias pin
Ib 0 ibias 1u
Rib ibias 0 100meg
* 10 MHz, 1 ns edges
{clock or f"Vclk clks 0 PULSE(0 {{vdd}} {clk_start:g} 1n 1n 49n {CLK_PERIOD:g})"}
Rclk clks clk 100
{sense}
Rs senses sense 50
{dut_line()}
* the trim logic's input and its wire
XLD flagb flag avdd 0 sg13g2_inv_1
XWF flag 0 cparasitic c=10f
{trims}
{pair}
.save {saves}
.control
{analysis or f"tran {tmax:g} {tstop:g} 0 {tmax:g}"}
{control}
.endc
.end
"""


RETRIES = (".option reltol=1e-4", ".option method=trap")

# A bench keeps at most RUNS of its own ngspice runs going (HOWRIP_RUNS overrides), and every
# run also holds one of CORES machine-wide slots, a lock file a core under build/slots, since
# signoff starts up to one bench a core: with some 20 ngspice processes on 8 cores each run
# took three to five times as long. A run's folder is written only once it may start.
RUNS = int(os.environ.get("HOWRIP_RUNS") or 3)
SLOTS = threading.BoundedSemaphore(RUNS)
CORES = os.cpu_count() or 1


# A bench on CI's critical path takes the machine's next free slot before the other benches'
# runs: see first().
FIRST = False


def allow_runs(count):
    """Let this bench keep `count` ngspice runs going at once (HOWRIP_RUNS still overrides)."""
    global SLOTS
    SLOTS = threading.BoundedSemaphore(int(os.environ.get("HOWRIP_RUNS") or count))


def first():
    """This bench's runs take the next free machine slot before any other bench's: for the
    production step, which signoff starts after every locked row's bench and whose power-up
    case is CI's longest run."""
    global FIRST
    FIRST = True


def others_first(folder):
    """Whether a run of a first() bench is waiting for a slot: it holds a lock on a file in
    folder/first while it waits (a file left by a run that has died is not locked)."""
    queue = os.path.join(folder, "first")
    for name in os.listdir(queue) if os.path.isdir(queue) else []:
        try:
            with open(os.path.join(queue, name), "r") as f:
                fcntl.flock(f, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        except FileNotFoundError:
            continue
    return False


@contextlib.contextmanager
def machine_slot():
    """Hold one of the machine's CORES run slots while the block runs."""
    folder = os.path.join(ROOT, "build", "slots")
    os.makedirs(os.path.join(folder, "first"), exist_ok=True)
    waiting = None
    if FIRST:
        path = os.path.join(folder, "first", f"{os.getpid()}-{threading.get_ident()}")
        waiting = open(path, "w")
        fcntl.flock(waiting, fcntl.LOCK_EX)
    try:
        while True:
            if waiting is not None or not others_first(folder):
                for k in range(CORES):
                    f = open(os.path.join(folder, f"{k}.lock"), "w")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        f.close()
                        continue
                    if waiting is not None:
                        os.remove(waiting.name)
                        waiting.close()
                        waiting = None
                    try:
                        yield
                    finally:
                        fcntl.flock(f, fcntl.LOCK_UN)
                        f.close()
                    return
            time.sleep(0.2)
    finally:
        if waiting is not None:
            os.remove(waiting.name)
            waiting.close()


def run(text, name, retry=0):
    """Run one deck in its own folder under SIGNOFF_DIR; return ngspice's output."""
    d = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "run.sp")
    with SLOTS, machine_slot():
        with open(path, "w") as f:
            f.write(text)
        p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(out)
    if "Timestep too small" in out and retry < len(RETRIES):
        # SG13G2's PSP models sometimes stall the step control at a clock edge: try again with
        # a tighter relative tolerance (the tool notes' remedy), then with the trapezoidal
        # rule as well; a run that stops every time is a failure
        os.replace(os.path.join(d, "run.log"), os.path.join(d, f"run_try{retry + 1}.log"))
        text = text.replace("\n.control\n", f"\n{RETRIES[retry]}\n.control\n", 1)
        return run(text, name, retry=retry + 1)
    # a singular-matrix warning, or a gmin stepping that source stepping then completes, is
    # not a failure; source stepping that fails, or an operating point given up, is
    bad = [ln for ln in out.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|aborted|source stepping failed|"
                        r"op failed|iteration limit", ln)]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed: {(bad or ['exit %d' % p.returncode])[0]}")
    return out


def wave_run(name, text_kwargs, probes):
    """Run a deck (keyword arguments of deck()) and return (t, {probe: values})."""
    names = list(probes)
    ctl = "wrdata wave.txt " + " ".join(probe(p) for p in names)
    run(deck(probes=names, control=ctl, **text_kwargs), name)
    return wave.read_wrdata(os.path.join(env("SIGNOFF_DIR"), name, "wave.txt"), names)


def tone_run(name, hdr, code, amp, freq=1e6, settle=30e-6, window=3e-6, phase=0.0,
             vdd=1.2, probes=("flag", "vd", "vth"), other=None):
    """One settled tone run: margin (V) and flag count over the window after `settle`.

    The clock starts 5 periods before the window, so the comparator and its SR latch are
    in their clocked state when FLAG is first read.
    """
    from meas import trip
    clk_start = settle - 5 * CLK_PERIOD
    tstop = settle + window
    t, w = wave_run(name, dict(title=name, hdr=hdr, code=code, tstop=tstop, amp=amp,
                               freq=freq, phase=phase, clk_start=clk_start, other=other),
                    probes)
    n = int(round(window / CLK_PERIOD))
    rise = [rising(clk_start, 5 + k) for k in range(n)]
    fall = [falling(clk_start, 5 + k) for k in range(n - 1)]
    return {"margin": trip.margin(t, w["vd"], w["vth"], rise),
            "flags": trip.flags(t, w["flag"], fall, vdd), "t": t, "w": w}


def parallel(function, calls):
    """Run function(*args) for each args in `calls` side by side; results in order.

    Each call is one ngspice run in its own folder, so independent runs of one bench
    overlap instead of queueing behind each other, at most RUNS of them at once.
    """
    calls = list(calls)
    if len(calls) <= 1:
        return [function(*args) for args in calls]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        return list(pool.map(lambda args: function(*args), calls))


def command(name, main):
    """Run a command bench's main(): figures go to stdout; a failure is one line on stderr and
    exit status 1 (signoff then counts the run as not measured)."""
    try:
        sys.exit(main())
    except (BenchError, ValueError) as e:   # meas' errors are ValueErrors
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
