"""Model bench: block runs on the transistors, the Adler model's fit, and the model against them

A signoff command bench. At its corner it simulates, side by side and one thread each, the block
runs that give the model its parameters, held at code 32 with the half and quarter cells on (as
after reset) except where a run moves the reference's code. Every pair run starts from the same
kick, one 30 fC pulse into each tank at 0.1 ns, which brings both to full swing in about 4 ns;
its first window or its tone begins at T_PRE. A run then steps through its changes one at a time,
each window read once its change has settled:

  free_0, free_500  the detector free-running at 0 and +500 aF with the reference running at code
                    0, about 200 MHz above it, so that the multiplier switches as in the product while
                    the reference's pull through it beats fast and averages out: f0_det and K. Then
                    the detector is held off (tail current 0) and, once it has died away, the
                    reference reads at code 32 in free_0 and at code 40 in free_500: f0_ref and the
                    shift per code. The two runs share every time and differ only by the 500 aF, so
                    the slow settling of the bias after start-up falls out of K and the shift (R29)
  locked            the tone on at the detector's prefix frequency, in phase with where both tanks
                    lock, and the pair locked through a sequence, each step held SETTLE (about 6
                    Adler time constants) before its window: the detector at -500, -250, 0, +250 and
                    +500 aF (cap_*: the transistors' phase against capacitance change), then the tone
                    3 MHz above and below the detector's frequency with its phase continuous
                    (slope_hi, slope_lo: f_L of each oscillator from its phase slope at the centre,
                    R11). The residual holds no drift, both tanks drifting alike; each lag alone
                    follows its tank's slow settling, so the slope windows come last, where it is
                    slowest
  acq               the same start with the tone in acquisition mode 20 MHz below the detector's
                    frequency, then above it (records only)
  pd                the multiplier with its followers and the preamp that load it, tanks from
                    sources, in one run: Kpd at VPH, offset and the output's time constant

The pair's runs hold ilo_pair (extracted), both inj_nets, the tank inductors and the multiplier as
the tanks' load; bias currents come from 20 uA bench sources standing for beta_ref's legs. Then
the model (model/ilo_pair.va) runs with the fitted parameters over the same capacitance changes,
and the bench prints the largest difference of phase change against the transistors (err_max_deg)
and the fitted parameters.
"""

import concurrent.futures
import json
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import adler  # noqa: E402
import wavemeas as wm  # noqa: E402

ROOT = adler.ROOT

# Timing of the pair's runs, s: the kick; the first window or the tone; the tone's acquisition and
# each later step's settling before its window (6 Adler time constants at 29 MHz, 32.4 ns); the
# detector's decay to a few % of its swing before the reference's window
T_KICK = 0.1e-9
T_PRE = 10e-9
ACQUIRE = 38e-9
SETTLE = 32e-9
WINDOW = 3e-9
FREE_WINDOW = 12e-9
REF_SETTLE = 10e-9
REF_WINDOW = 6e-9
T_MAX = 4e-12
SLOPE_HZ = 3e6
ACQ_SLOPE_HZ = 20e6
CAPS_AF = (-500, -250, 0, 250, 500)
FREE_AF = 500
FREE_CODE = 40
# Each window's length (s) and the periods it reads: the detector's over two beats with the
# reference 200 MHz away; the reference's alone once the detector has died away; locked, 20 cycles
WINDOWS = {"det": (FREE_WINDOW, wm.MIN_CYCLES * 4), "ref": (REF_WINDOW, wm.MIN_CYCLES * 2),
           "locked": (WINDOW, wm.MIN_CYCLES)}
# Each tank's lag behind its tone when locked at the centre, roughly: where the tone comes on
LOCK_LAG_DEG = 20.0

# Start kicks: 30 fC into each tank, the reference first and the detector a quarter period later,
# so that the pair starts near its locked quadrature
KICK_CHARGE = 30e-15
KICK_WIDTH = 20e-12
KICK_QUARTER = 0.25 / 8.13e9

# Multiplier run: tanks 1.1 Vpp differential, 10 deg either side of quadrature; the detector
# lagging until PD_LEAD, leading until PD_QUAD, then at quadrature until PD_END
PD_AMP = 0.275
PD_LAG_DEG = 10.0
PD_LEAD = 30e-9
PD_QUAD = 60e-9
PD_END = 90e-9

PAIR = """* WAKELOCK-CAPTRIM model block run {name} (written by model/model_bench.py)
.include {header}
.include {netlist}
.include {root}/netlist/ind_diff.spice
.include {root}/benches/injection.inc

* Supply; bias from bench sources standing for beta_ref's 20 uA legs
Vdd VDD 0 {{vdd}}
Ibd VDD ibd 20u
Ibr VDD ibr 20u
Ipd VDD ipd 20u

* Oscillator pair with its inductors and injection networks
Xilo VDD 0 tdp tdn trp trn acq b0 b1 b2 b3 b4 b5 half quarter ibd ibr
+ gdsp gdsn gdap gdan vbd grsp grsn grap gran vbr ilo_pair
Xid injp injn gdsp gdsn gdap gdan vbd 0 inj_net
Xir injqp injqn grsp grsn grap gran vbr 0 inj_net
Xld tdp tdn VDD ind_diff
Xlr trp trn VDD ind_diff

* The multiplier: the load both tanks carry in the product
Xpd VDD 0 tdp tdn trp trn vpd_p vpd_n ipd gilbert_pd

* Code 32 (or 0), half and quarter cells on; bits 5 and 3 and acq from sources the run steps
Vacq sacq 0 0
Vb3 sb3 0 0
Racq sacq acq 1k
Rb0 b0 0 1k
Rb1 b1 0 1k
Rb2 b2 0 1k
Rb3 sb3 b3 1k
Rb4 b4 0 1k
Vb5 sb5 0 {vb5}
Rb5 sb5 b5 1k
Rhalf half VDD 1k
Rquarter quarter VDD 1k

* Injection tone, off until the prefix has measured the detector
Vinjp sinjp 0 SIN(0 0 8.2e9 0 0 0)
Vinjn sinjn 0 SIN(0 0 8.2e9 0 0 180)
Vinjqp sinjqp 0 SIN(0 0 8.2e9 0 0 90)
Vinjqn sinjqn 0 SIN(0 0 8.2e9 0 0 270)
Rinjp sinjp injp 50
Rinjn sinjn injn 50
Rinjqp sinjqp injqp 50
Rinjqn sinjqn injqn 50

* Sensing capacitor: a change in aF on node step (as the lock bench's)
Vstep step 0 {cap}
Ecopy scopy 0 tdp tdn 1
Caux scopy saux 1p
Raux saux ssense 0.1
Vsense ssense 0 0
Bsense tdp tdn I = 1e-18*v(step) / 1p * i(Vsense)

* Start-up kicks: one 30 fC pulse into each tank once the operating point holds, the same in
* every run, so that the windows hold no random phase walk and two runs differ only by their change
{kicks}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option method=trap
save v(tdp) v(tdn) v(trp) v(trn) v(sinjp) v(sinjn) v(sinjqp) v(sinjqn)
let tpre = {t_pre}
let tend = {t_end}
{stops}
tran 1p $&tend 0 {t_max}
echo "t_pre = $&tpre" > params.txt
{events}
wrdata waves.txt v(tdp) v(tdn) v(trp) v(trn) v(sinjp) v(sinjn) v(sinjqp) v(sinjqn)
.endc
.end
"""

# The detector's frequency over 30 periods at the prefix's end, and the tone on at it at one of its
# rising crossings: the detector's last one and the reference's next, each less the lag at lock,
# put the tone where each tank wants it; the tone takes the mean of the two
PREFIX = """let tfrom = tpre - 4.5n
meas tran tfirst when v(tdp)=v(tdn) rise=1 from=$&tfrom to=$&tpre
meas tran tlast when v(tdp)=v(tdn) rise=31 from=$&tfrom to=$&tpre
meas tran tref when v(trp)=v(trn) rise=1 from=$&tlast to=$&tpre
let fpre = 30 / (tlast - tfirst)
let finj = fpre
let vinj = {vinj}
echo "f_pre = $&fpre" >> params.txt
let apart = tref + 0.25 / fpre - tlast
let apart = apart - floor(apart * fpre + 0.5) / fpre
let tdel = tlast - {lag} / 360 / fpre + apart / 2
let tdel = tdel + ceil((tpre - tdel) * fpre) / fpre
alter vinjp sin = [ 0 $&vinj $&finj $&tdel 0 0 ]
alter vinjn sin = [ 0 $&vinj $&finj $&tdel 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&finj $&tdel 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&finj $&tdel 0 270 ]"""

# The tone moved to {offset} Hz from the prefix frequency at time {at} with its phase continuous
TONE_STEP = """let fnew = fpre + {offset}
let tdel = {at} - finj * ({at} - tdel) / fnew
alter vinjp sin = [ 0 $&vinj $&fnew $&tdel 0 0 ]
alter vinjn sin = [ 0 $&vinj $&fnew $&tdel 0 180 ]
alter vinjqp sin = [ 0 $&vinj $&fnew $&tdel 0 90 ]
alter vinjqn sin = [ 0 $&vinj $&fnew $&tdel 0 270 ]
let finj = fnew"""

PD = """* WAKELOCK-CAPTRIM model block run pd: the multiplier alone (written by model/model_bench.py)
.include {header}
.include {netlist}
.param fosc=8.1e9
.param amp={amp}
Vdd VDD 0 {{vdd}}
Ipd VDD ipd 20u
Isf1 VDD isf1 20u
Isf2 VDD isf2 20u
* Tanks from 50 ohm sources, centre at VDD; the reference leads by 90 deg, the detector lags it by
* lag, then leads it by as much, then is at quadrature
Vlag lagd 0 PWL(0 {lag} {lead} {lag} {lead_edge} -{lag} {quad} -{lag} {quad_edge} 0)
Bdp sdp 0 V={{vdd}} + amp*sin(2*pi*fosc*time - pi/180*v(lagd))
Bdn sdn 0 V={{vdd}} - amp*sin(2*pi*fosc*time - pi/180*v(lagd))
Vrp srp 0 SIN({{vdd}} {{amp}} {{fosc}} 0 0 90)
Vrn srn 0 SIN({{vdd}} {{amp}} {{fosc}} 0 0 270)
Rdp sdp dp 50
Rdn sdn dn 50
Rrp srp rp 50
Rrn srn rn 50
Xpd VDD 0 dp dn rp rn vpd_p vpd_n ipd gilbert_pd
Xsfp VDD 0 vpd_p vph_p isf1 sf_out
Xsfn VDD 0 vpd_n vph_n isf2 sf_out
* The comparator's preamp loads the filter node as in the product; its outputs open
Ipa VDD ipa 20u
Xpa VDD 0 vpd_p vpd_n pa_p pa_n ipa preamp
Cop vph_p 0 2p
Rop vph_p 0 1meg
Con vph_n 0 2p
Ron vph_n 0 1meg
.control
set num_threads=1
save vph_p vph_n
let period = 1 / 8.1e9
let tlead = {lead}
let tquad = {quad}
let tend = {end}
tran 2p $&tend 0 2p
let vphd = v(vph_p) - v(vph_n)
* Each state averaged over the 16 periods before it ends
let tb = tlead - 16 * period
meas tran vlag avg vphd from=$&tb to=$&tlead
let tb = tquad - 16 * period
meas tran vlead avg vphd from=$&tb to=$&tquad
let tb = tend - 16 * period
meas tran vquad avg vphd from=$&tb to=$&tend
echo "vph_lag = $&vlag" > params.txt
echo "vph_lead = $&vlead" >> params.txt
echo "vph_quad = $&vquad" >> params.txt
* From lag to lead: the output's settling time constant
let v63 = vlag + 0.632 * (vlead - vlag)
meas tran t63 when vphd=$&v63 fall=1 from=$&tlead
let tau = t63 - tlead
echo "tau = $&tau" >> params.txt
.endc
.end
"""


def environment():
    """The signoff command bench's environment: header, netlist, run folder, supply."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise adler.ModelError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise adler.ModelError(f"{name} {os.environ[name]} is not a file")
    return {name: os.environ[name] for name in names}


def injection_level():
    """The injection EMF that every bench shares (benches/injection.inc)."""
    path = os.path.join(ROOT, "benches", "injection.inc")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".param" and fields[1].lower().startswith("vinj="):
                return float(fields[1].split("=", 1)[1])
    raise adler.ModelError(f"{path}: no .param vinj=")


def step(name, hold, kind, cap=None, tone=None, code=None, det_off=False, acq=False):
    """One step of a pair run: its window's name, how long it holds from its change (s), what its
    window reads (det or ref free-running, or locked), and what changes at its start: the
    detector's capacitance (aF), the tone's offset from the prefix frequency (Hz), the reference's
    code (0, 32 or 40), the detector held off (tail current 0) and acquisition mode."""
    return {"name": name, "hold": hold, "kind": kind, "cap": cap, "tone": tone, "code": code,
            "det_off": det_off, "acq": acq}


def pair_runs(acq=False):
    """Each pair run: name -> its start (the reference's code, the detector's capacitance, whether
    the tone comes on at T_PRE) and its steps, the first starting at T_PRE. The acquisition-mode run
    serves the records (acq=True); the bench's comparison needs none."""
    def free(cap, code):
        return {"code": 0, "cap": cap, "tone": False, "steps": [
            step(f"free_{cap}", FREE_WINDOW, "det"),
            step(f"ref_{code}", REF_SETTLE + REF_WINDOW, "ref", code=code, det_off=True)]}

    locked = [step(f"cap_{'m' if cap < 0 else 'p'}{abs(cap)}", SETTLE + WINDOW, "locked", cap=cap, tone=0.0)
              for cap in sorted(CAPS_AF)]
    locked[0]["hold"] = ACQUIRE + WINDOW
    locked += [step("slope_hi", SETTLE + WINDOW, "locked", cap=0, tone=SLOPE_HZ),
               step("slope_lo", SETTLE + WINDOW, "locked", tone=-SLOPE_HZ)]
    runs = {"free_0": free(0, 32), "free_500": free(FREE_AF, FREE_CODE),
            "locked": {"code": 32, "cap": 0, "tone": True, "steps": locked}}
    if acq:
        runs["acq"] = {"code": 32, "cap": 0, "tone": True, "steps": [
            step("acq_lo", ACQUIRE + WINDOW, "locked", tone=-ACQ_SLOPE_HZ, acq=True),
            step("acq_hi", SETTLE + WINDOW, "locked", tone=ACQ_SLOPE_HZ)]}
    return runs


def windows(run):
    """Each step's window, name -> (start, stop) in s, and the run's end."""
    out = {}
    start = T_PRE
    for item in run["steps"]:
        stop = start + item["hold"]
        out[item["name"]] = (stop - WINDOWS[item["kind"]][0], stop)
        start = stop
    return out, start


def kicks():
    """The start kicks: a 30 fC triangle into each tank, the reference's a quarter period first."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for name, plus, minus, at in (("Ikickr", "trp", "trn", T_KICK), ("Ikickd", "tdp", "tdn", T_KICK + KICK_QUARTER)):
        points = f"0 0 {at:.6g} 0 {at + KICK_WIDTH / 2:.6g} {peak:.6g} {at + KICK_WIDTH:.6g} 0"
        lines.append(f"{name} {plus} {minus} PWL({points})")
    return "\n".join(lines)


def pair_deck(name, run, env, vdd, vinj):
    """A pair run's deck: the circuit at the run's start, and at each step's start its changes."""
    events = []
    at = T_PRE
    state = {"cap": run["cap"], "tone": 0.0 if run["tone"] else None, "code": run["code"]}
    for index, item in enumerate(run["steps"]):
        lines = []
        if index == 0 and run["tone"]:
            lines.append(PREFIX.format(vinj=f"{vinj:.6g}", lag=f"{LOCK_LAG_DEG:.6g}"))
        if item["cap"] is not None and item["cap"] != state["cap"]:
            lines.append(f"alter vstep dc = {item['cap']}")
            state["cap"] = item["cap"]
        if item["tone"] is not None and item["tone"] != state["tone"]:
            lines.append(TONE_STEP.format(offset=f"{item['tone']:.6g}", at=f"{at:.9g}"))
            state["tone"] = item["tone"]
        if item["code"] is not None and item["code"] != state["code"]:
            lines.append(f"alter vb5 dc = {vdd if item['code'] & 32 else 0}")
            lines.append(f"alter vb3 dc = {vdd if item['code'] & 8 else 0}")
            state["code"] = item["code"]
        if item["det_off"]:
            lines.append("alter ibd dc = 0")
        if item["acq"]:
            lines.append(f"alter vacq dc = {vdd}")
        if run["tone"]:
            lines.append(f'echo "f_inj_{item["name"]} = $&finj" >> params.txt')
        if lines:
            events.append((at, lines))
        at += item["hold"]
    stops = "\n".join(f"stop when time = {time:.9g}" for time, _ in events)
    text = "\n".join("\n".join(lines) + "\nresume" for _, lines in events)
    return PAIR.format(name=name, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                       t_pre=f"{T_PRE:.6g}", t_end=f"{at:.9g}", t_max=f"{T_MAX:.6g}",
                       vb5=f"{vdd}" if run["code"] & 32 else "0", cap=run["cap"], stops=stops, events=text,
                       kicks=kicks())


def run_deck(folder, deck):
    """Run one deck in its own folder, one thread; fail on any ngspice error."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if code != 0 or bad:
        raise adler.ModelError(f"{folder}: ngspice exit {code}{': ' + bad[0] if bad else ''}")
    return folder


def read(folder):
    params = wm.read_params(os.path.join(folder, "params.txt"))
    waves = wm.read_wrdata(os.path.join(folder, "waves.txt"))
    return (params, waves, wm.differential(waves, "v(tdp)", "v(tdn)"), wm.differential(waves, "v(trp)", "v(trn)"))


def measure_run(folder, name, run):
    """Each window of one pair run: name -> a free-running frequency (Hz), or the locked figures."""
    params, waves, detector, reference = read(folder)
    time = waves["time"]
    spans, end = windows(run)
    if time[-1] < end - T_MAX:
        raise adler.ModelError(f"{name}: the run ends at {time[-1]:.4g} s, before its last window ends at {end:.4g} s")
    out = {}
    for item in run["steps"]:
        start, stop = spans[item["name"]]
        what = f"{name} {item['name']}"
        if item["kind"] == "locked":
            out[item["name"]] = measure_locked(time, waves, detector, reference, params, item["name"], start, stop)
        else:
            wave = detector if item["kind"] == "det" else reference
            out[item["name"]] = wm.frequency(time, wave, start, stop, count=WINDOWS[item["kind"]][1], what=what)
    return out


def measure_locked(time, waves, detector, reference, params, name, start, stop):
    """Residual, and each oscillator's lag behind its own injection, over one window."""
    f_inj = wm.need(params, f"f_inj_{name}")
    tone_d = wm.differential(waves, "v(sinjp)", "v(sinjn)")
    tone_r = wm.differential(waves, "v(sinjqp)", "v(sinjqn)")
    out = {"f_inj": f_inj, "f_pre": wm.need(params, "f_pre")}
    out["res"] = wm.residual_deg(time, detector, reference, f_inj, start, stop)
    # Lag behind the tone: the residual's measure with the tone a quarter ahead reads lag less 90
    out["lag_det"] = wm.residual_deg(time, detector, tone_d, f_inj, start, stop) + 90.0
    out["lag_ref"] = wm.residual_deg(time, reference, tone_r, f_inj, start, stop) + 90.0
    # Locked: each oscillator's frequency over the window is the tone's
    for which, wave in (("detector", detector), ("reference", reference)):
        f_osc = wm.frequency(time, wave, start, stop, what=f"{name} {which}")
        if abs(f_osc / f_inj - 1) > 2e-4:
            raise adler.ModelError(f"{name}: {which} at {f_osc / 1e6:.2f} MHz, tone at {f_inj / 1e6:.2f} MHz: not locked")
    return out


def measure_pd(folder):
    params = wm.read_params(os.path.join(folder, "params.txt"))
    lag, lead = wm.need(params, "vph_lag"), wm.need(params, "vph_lead")
    kpd = (lag - lead) / (2 * math.sin(math.radians(PD_LAG_DEG)))
    tau = wm.need(params, "tau")
    if not 0 < tau < PD_QUAD - PD_LEAD:
        raise adler.ModelError(f"multiplier output time constant {tau:.4g} s is not within its "
                               f"{(PD_QUAD - PD_LEAD) * 1e9:.0f} ns step")
    return {"kpd": kpd, "vph_off": wm.need(params, "vph_quad"), "tau": tau}


def wrap(angle):
    return wm.wrap_degrees(angle)


def pd_deck(env):
    return PD.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], amp=PD_AMP, lag=PD_LAG_DEG,
                     lead=f"{PD_LEAD:.6g}", lead_edge=f"{PD_LEAD + 10e-12:.6g}", quad=f"{PD_QUAD:.6g}",
                     quad_edge=f"{PD_QUAD + 10e-12:.6g}", end=f"{PD_END:.6g}")


def block_runs(folder, env, jobs, runs):
    """Run the pair's runs and the multiplier's side by side; return each run's folder."""
    vdd = float(env["SIGNOFF_VDD"])
    vinj = injection_level()
    decks = {name: pair_deck(name, run, env, vdd, vinj) for name, run in runs.items()}
    decks["pd"] = pd_deck(env)
    folders = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, os.path.join(folder, name), deck): name for name, deck in decks.items()}
        errors = []
        for future in concurrent.futures.as_completed(futures):
            try:
                folders[futures[future]] = future.result()
            except adler.ModelError as error:
                errors.append(str(error))
    if errors:
        raise adler.ModelError("block runs failed: " + "; ".join(sorted(errors)))
    return folders


def fit(folders, runs=None):
    """Model parameters and the transistors' phase points from the block runs' folders."""
    runs = runs or pair_runs(acq="acq" in folders)
    measured = {}
    for name, run in runs.items():
        if name not in folders:
            raise adler.ModelError(f"no folder for the block run {name}")
        measured.update(measure_run(folders[name], name, run))
    free0 = {"f_det": measured["free_0"], "f_ref": measured["ref_32"]}
    k = (free0["f_det"] - measured[f"free_{FREE_AF}"]) / FREE_AF
    if not k > 0:
        raise adler.ModelError(f"+{FREE_AF} aF did not lower the detector's frequency (K {k:.4g} Hz/aF)")
    f_lsb = (free0["f_ref"] - measured[f"ref_{FREE_CODE}"]) / (FREE_CODE - 32)
    if not f_lsb > 0:
        raise adler.ModelError(f"code {FREE_CODE} did not lower the reference's frequency ({f_lsb:.4g} Hz a code)")

    locked = {name: value for name, value in measured.items() if isinstance(value, dict)}
    f_tone = locked["cap_p0"]["f_inj"]
    for name, run in locked.items():
        if abs(run["f_pre"] - locked["cap_p0"]["f_pre"]) > 1.0:
            raise adler.ModelError(f"{name}: its prefix read {run['f_pre']:.6g} Hz, cap_p0's {locked['cap_p0']['f_pre']:.6g}")

    # Each tone as the deck wrote it: the steps are SLOPE_HZ to within the deck's printed digits
    def lock_range(lo, hi, which, f_free):
        step_deg = wrap(locked[hi][f"lag_{which}"] - locked[lo][f"lag_{which}"])
        delta = (locked[hi]["f_inj"] - locked[lo]["f_inj"]) / 2
        middle = (locked[hi]["f_inj"] + locked[lo]["f_inj"]) / 2
        return adler.fit_lock_range(step_deg, delta, middle - f_free)

    fl_det = lock_range("slope_lo", "slope_hi", "det", free0["f_det"])
    fl_ref = lock_range("slope_lo", "slope_hi", "ref", free0["f_ref"])
    if "acq_lo" in locked:
        fl_det_acq = lock_range("acq_lo", "acq_hi", "det", free0["f_det"])
        fl_ref_acq = lock_range("acq_lo", "acq_hi", "ref", free0["f_ref"])
    else:
        # Not run: the comparison in sense mode does not use them; the card needs a value
        fl_det_acq, fl_ref_acq = fl_det, fl_ref

    # The port asymmetry: what the transistors' residual at the centre holds beyond the two Adler lags
    centre = locked["cap_p0"]["res"]
    lags = adler.adler_lag_deg(f_tone - free0["f_det"], fl_det) - adler.adler_lag_deg(f_tone - free0["f_ref"], fl_ref)
    phi_port = wrap(centre - lags)

    points = {}
    for name, run in locked.items():
        if name.startswith("cap_"):
            cap = int(name[5:]) * (-1 if name[4] == "m" else 1)
            points[cap] = wrap(run["res"] - centre)

    pd = measure_pd(folders["pd"])
    params = {"f_tone": f_tone, "f0_det": free0["f_det"], "f0_ref": free0["f_ref"], "k_hz_per_af": k,
              "fl_det": fl_det, "fl_ref": fl_ref, "fl_det_acq": fl_det_acq, "fl_ref_acq": fl_ref_acq,
              "phi_port": phi_port, "kpd": pd["kpd"], "vph_off": pd["vph_off"], "tau": pd["tau"]}
    return params, f_lsb, points, locked


def fit_and_points(folder, acq, jobs=None):
    """Block runs at the signoff corner and the fit: (model_params dict, transistor points by aF)."""
    env = environment()
    runs = pair_runs(acq)
    folders = block_runs(os.path.join(folder, "blocks"), env, jobs or len(runs) + 1, runs)
    params, f_lsb, points, _ = fit(folders, runs)
    result = {"corner": env["SIGNOFF_CORNER"], "params": params, "f_lsb_hz": f_lsb, "code": 32}
    # Without the acquisition run the card's acquisition ranges are the sense ranges (see fit)
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(result, handle, indent=1, sort_keys=True)
    return result, points


def fit_parameters(folder, jobs=None):
    """The model's parameters at the signoff corner, acquisition ranges included, for the records.

    Runs the bench's block runs and the acquisition-mode run; writes folder/model_params.json and
    returns {"corner", "params", "f_lsb_hz", "code"}.
    """
    return fit_and_points(folder, acq=True, jobs=jobs)[0]


def compare(folder, params, points):
    """The model over the same capacitance changes; the largest difference of phase change, deg."""
    osdi = adler.compile_model(os.path.join(folder, "osdi"))
    caps = sorted(points)
    # Each change held 100 ns: about 20 Adler time constants at 30 MHz
    rows = adler.run_steps(osdi, params, [{"dcs": float(cap)} for cap in caps], 100e-9, os.path.join(folder, "model"))
    model = dict(zip(caps, (row["res"] for row in rows)))
    centre = model[0]
    change = {cap: model[cap] - centre for cap in caps}
    curve_caps = list(range(-500, 501, 50))
    curve = adler.run_steps(osdi, params, [{"dcs": float(cap)} for cap in curve_caps], 100e-9,
                            os.path.join(folder, "model_curve"))
    with open(os.path.join(folder, "model_points.csv"), "w") as handle:
        handle.write("dc_af,transistor_deg,model_deg\n")
        for cap in caps:
            handle.write(f"{cap},{points[cap]:.4f},{change[cap]:.4f}\n")
    with open(os.path.join(folder, "model_curve.csv"), "w") as handle:
        handle.write("dc_af,model_deg\n")
        for cap, row in zip(curve_caps, curve):
            handle.write(f"{cap},{row['res'] - centre:.4f}\n")
    errors = {cap: change[cap] - points[cap] for cap in caps}
    return errors, change


def linearity(folder, osdi, params, points=41, margin=0.98):
    """The model over the detector's whole sense lock range at the fitted parameters.

    The range is where |f_tone - f0_det + K dC| < f_L; the curve runs over margin of it. Returns the
    span's ends in aF, the curve, and the half-span about the centre over which the phase stays
    within 1 deg of the straight line of the centre's slope.
    """
    k, f_lock = params["k_hz_per_af"], params["fl_det"]
    detuning0 = params["f_tone"] - params["f0_det"]
    low, high = (-f_lock - detuning0) / k, (f_lock - detuning0) / k
    caps = [margin * (low + (high - low) * index / (points - 1)) + (1 - margin) * (low + high) / 2
            for index in range(points)]
    rows = adler.run_steps(osdi, params, [{"dcs": cap} for cap in caps], 100e-9, os.path.join(folder, "model_lock"))
    centre = adler.run_steps(osdi, params, [{"dcs": 0.0}], 100e-9, os.path.join(folder, "model_centre"))[0]["res"]
    curve = [(cap, row["res"] - centre) for cap, row in zip(caps, rows)]
    slope = math.degrees(k / math.sqrt(f_lock ** 2 - detuning0 ** 2))
    linear = [abs(cap) for cap, phase in curve if abs(phase - slope * cap) > 1.0]
    half_span = min(linear) if linear else min(abs(low), abs(high))
    with open(os.path.join(folder, "model_lock_curve.csv"), "w") as handle:
        handle.write("dc_af,model_deg\n")
        for cap, phase in curve:
            handle.write(f"{cap:.2f},{phase:.4f}\n")
    return low, high, curve, half_span, slope


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    result, points = fit_and_points(folder, acq=False)
    params = result["params"]
    errors, change = compare(folder, params, points)
    for cap in sorted(points):
        tag = f"{'m' if cap < 0 else 'p'}{abs(cap)}"
        print(f"phase_tr_{tag}_deg = {points[cap]:.3f}")
        print(f"phase_model_{tag}_deg = {change[cap]:.3f}")
    worst = wm.worst_magnitude(errors.values())
    print(f"err_max_deg = {abs(worst):.3f}")
    print(f"err_worst_signed_deg = {worst:.3f}")
    print(f"f0_det_mhz = {params['f0_det'] / 1e6:.3f}")
    print(f"f0_ref_mhz = {params['f0_ref'] / 1e6:.3f}")
    print(f"k_khz_per_af = {params['k_hz_per_af'] / 1e3:.3f}")
    print(f"fl_mhz = {params['fl_det'] / 1e6:.3f}")
    print(f"fl_ref_mhz = {params['fl_ref'] / 1e6:.3f}")
    print(f"f_lsb_mhz = {result['f_lsb_hz'] / 1e6:.4f}")
    print(f"phi_port_deg = {params['phi_port']:.3f}")
    print(f"kpd_v_per_rad = {params['kpd']:.4f}")
    print(f"vph_off_mv = {params['vph_off'] * 1e3:.3f}")
    print(f"sens_deg_per_af = {(points[500] - points[-500]) / 1000.0:.5f}")

    # Linearity over the whole lock range, from the model
    osdi = adler.compile_model(os.path.join(folder, "osdi"))
    low, high, curve, half_span, slope = linearity(folder, osdi, params)
    print(f"lock_low_af = {low:.1f}")
    print(f"lock_high_af = {high:.1f}")
    print(f"linear_half_span_af = {half_span:.1f}")
    print(f"slope_centre_deg_per_af = {slope:.5f}")
    print(f"phase_edge_low_deg = {curve[0][1]:.2f}")
    print(f"phase_edge_high_deg = {curve[-1][1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (adler.ModelError, wm.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
