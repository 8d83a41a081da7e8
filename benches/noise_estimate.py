"""Noise estimate from .noise"""
import argparse
import csv
import datetime
import math
import os
import sys

BOLTZMANN = 1.380649e-23

# Stationary equivalent of tail noise at twice the carrier, commutated by a hard-switched
# pair: the quadrature part of the square wave's first and third harmonics, (4 / 3 pi)^2 / 2 per
# sideband pair over the white source's 1 / 2
TAIL_FACTOR = 16 / (9 * math.pi ** 2)

GROUPS = ['pair', 'injection', 'bank', 'inductor', 'other']
SIDES = {'det': ('TDP', 'TDN', 'xod_', 'xbd_', 'IBD', 'VBD', 'GDS', 'GDA', 'xld', 'xid', 'rinjp', 'rinjn'),
         'ref': ('TRP', 'TRN', 'xor_', 'xbr_', 'IBR', 'VBR', 'GRS', 'GRA', 'xlr', 'xir', 'rinjqp', 'rinjqn')}


class NoiseError(Exception):
    pass


# Phase noise of the tanks

def free_phase_noise(si, c, a, fm):
    """One-sided phase noise (rad^2/Hz) of a free-running parallel tank, differential capacitance c,
    peak differential amplitude a, driven by a differential noise current of one-sided density si."""
    return si / (2 * c ** 2 * a ** 2 * (2 * math.pi * fm) ** 2)


def locked_phase_noise(si, c, a, f_lock, fm):
    """Phase noise of the same tank injection-locked with Adler's lock range f_lock at the centre:
    its own noise high-passed at f_lock, flat well inside it."""
    return free_phase_noise(si, c, a, fm) * fm ** 2 / (fm ** 2 + f_lock ** 2)


def pair_factor(i_tail, a, gm):
    """Effective over balanced noise of a switching cross-coupled pair. Both devices conduct only
    near the zero crossings, where the impulse sensitivity peaks: the mean of gm1 gm2 / (gm1 + gm2)
    is I / (pi A), doubled for the weighting, against gm / 2 at balance. Never above 1."""
    return min(1.0, 4 * i_tail / (math.pi * a * gm))


def tank_capacitance(f0, inductance):
    return 1 / ((2 * math.pi * f0) ** 2 * inductance)


def band_rms(density, f_low, f_high):
    """rms of a flat one-sided density over a band."""
    return math.sqrt(density * (f_high - f_low))


# Device shares of a .noise run

def read_noise(path, prefix):
    """Each name = value of an ngspice 'print all' of a noise plot, names less prefix."""
    if not os.path.exists(path):
        raise NoiseError(f'{path} is missing: the deck wrote no noise contributions')
    found = {}
    with open(path) as fh:
        for line in fh:
            if ' = ' not in line:
                continue
            name, value = line.split(' = ', 1)
            name = name.strip()
            if not name.startswith(prefix):
                continue
            try:
                found[name[len(prefix):]] = float(value)
            except ValueError:
                raise NoiseError(f'{path}: {name} is not a number: {value.strip()!r}')
    if 'spectrum' not in found:
        raise NoiseError(f'{path} has no {prefix}spectrum')
    return found


def device_totals(found):
    """Each device's own total: a name that no shorter name extends by '_'."""
    names = [n for n in found if n != 'spectrum']
    known = set(names)
    totals = {n: found[n] for n in names if not any(n[:i] in known for i, ch in enumerate(n) if ch == '_')}
    power = sum(v ** 2 for v in totals.values())
    if not math.isclose(power, found['spectrum'] ** 2, rel_tol=0.01):
        raise NoiseError(f'the devices sum to {math.sqrt(power):.4g}, not the total {found["spectrum"]:.4g}')
    return totals


def instance(name):
    """Path of a flattened device name: n.xilo.x155.nsg13_lv_nmos -> ['xilo', 'x155'], r.xld.r1 -> ['xld', 'r1']."""
    parts = name.split('.')
    if len(parts) > 1 and len(parts[0]) == 1:
        kind, parts = parts[0], parts[1:]
        # a kit device is a subcircuit around its compact model: drop the model's own instance
        if kind == 'n' and len(parts) > 1:
            parts = parts[:-1]
    return parts


def read_core(path):
    """Nets of each device of the ilo_pair subcircuit in the run's cells."""
    if not os.path.exists(path):
        raise NoiseError(f'{path} is missing')
    devices, inside = {}, False
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == '.subckt':
                inside = len(words) > 1 and words[1] == 'ilo_pair'
            elif words[0].lower() == '.ends':
                inside = False
            elif inside and words[0][0] in 'Xx' and len(words) >= 6:
                model = words[5] if words[5].startswith('sg13') else words[3]
                devices[words[0].lower()] = (model, words[1:5])
            elif inside and words[0][0] in 'RrCc' and len(words) >= 3:
                devices[words[0].lower()] = (words[0][0].upper(), words[1:3])
    if not devices:
        raise NoiseError(f'{path} holds no ilo_pair devices')
    return devices


def side_of(words):
    for side, marks in SIDES.items():
        if any(w.startswith(m) for w in words for m in marks):
            return side
    return ''


def classify(name, core):
    """Side (det, ref or '') and group of one noise source."""
    path = instance(name)
    top = path[0].lower()
    if top != 'xilo':
        side = side_of([top])
        if top in ('xld', 'xlr'):
            return side, 'inductor'
        if side:
            return side, 'injection'
        return '', 'other'
    if len(path) < 2 or path[1].lower() not in core:
        raise NoiseError(f'{name}: no device {".".join(path)} in ilo_pair')
    model, nets = core[path[1].lower()]
    side = side_of(nets)
    if not model.startswith('sg13_lv_'):
        return side, 'other'
    drain, gate, source = nets[0], nets[1], nets[2]
    tank = {'det': ('TDP', 'TDN'), 'ref': ('TRP', 'TRN')}.get(side, ())
    channel = {drain, source}
    if channel & set(tank):
        rest = (channel - set(tank)) or channel
        if gate in tank and any(n.endswith('_tail') for n in rest):
            return side, 'pair'
        if any(n.endswith('_ss') or n.endswith('_sa') for n in rest):
            return side, 'injection'
    if any(n.startswith(('xbd_', 'xbr_')) for n in nets):
        return side, 'bank'
    return side, 'other'


def group_shares(totals, core, side):
    """Power of each group (output units^2/Hz) for the tank of one side."""
    shares = dict.fromkeys(GROUPS, 0.0)
    for name, value in totals.items():
        owner, group = classify(name, core)
        shares[group if owner in (side, '') else 'other'] += value ** 2
    return shares


def read_op(path):
    """gm and ids of each device from ngspice's 'show n : gm ids', by instance path."""
    if not os.path.exists(path):
        raise NoiseError(f'{path} is missing: the deck wrote no operating point')
    table, models = {}, []
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words:
                continue
            if words[0] == 'model':
                models = [w.split(':')[0].lower() for w in words[1:]]
            elif words[0] in ('gm', 'ids') and models:
                if len(words) - 1 != len(models):
                    raise NoiseError(f'{path}: {len(words) - 1} values for {len(models)} devices')
                for model, value in zip(models, words[1:]):
                    # ngspice marks a parameter the device does not have with question marks
                    if set(value) == {'?'}:
                        continue
                    try:
                        table.setdefault(model, {})[words[0]] = float(value)
                    except ValueError:
                        raise NoiseError(f'{path}: {words[0]} of {model} is not a number: {value!r}')
    if not table:
        raise NoiseError(f'{path} holds no device')
    return table


def pair_gm(op, core, side):
    """gm of one device of a side's cross-coupled pair at the balanced operating point."""
    found = []
    for device, (model, nets) in core.items():
        if classify(f'n.xilo.{device}.{model}', core) == (side, 'pair'):
            key = f'xilo.{device}'
            if key not in op or 'gm' not in op[key]:
                raise NoiseError(f'no gm for the pair device {key}')
            found.append(op[key]['gm'])
    if len(found) != 2:
        raise NoiseError(f'{len(found)} pair devices found on the {side} side, not 2')
    return sum(found) / 2


def post(folder):
    """Figures the noise deck's own output leaves to this script."""
    core = read_core(os.path.join(folder, 'cells.spice'))
    op = read_op(os.path.join(folder, 'op_devices.txt'))
    figures = {}
    for side in ('det', 'ref'):
        totals = device_totals(read_noise(os.path.join(folder, f'noise_{side}.txt'), 'onoise_'))
        for group, power in group_shares(totals, core, side).items():
            figures[f'si_{side}_{group}_pa2hz'] = 1e24 * power
        figures[f'gm_pair_{side}_ms'] = 1e3 * pair_gm(op, core, side)
    for kind, label in (('vph', 'vph'), ('current', 'ict')):
        totals = device_totals(read_noise(os.path.join(folder, f'noise_{kind}.txt'), 'onoise_'))
        power = sum(v ** 2 for v in totals.values())
        blocks = {}
        for name, value in totals.items():
            top = instance(name)[0].lower()
            block = {'xilo': 'core', 'xbias': 'bias', 'xpd': 'pd', 'xsfp': 'sf', 'xsfn': 'sf'}.get(top, 'other')
            blocks[block] = blocks.get(block, 0.0) + value ** 2
        for block in ('core', 'bias', 'pd', 'sf', 'other'):
            figures[f'{label}_100hz_{block}_pct'] = 100 * blocks.get(block, 0.0) / power
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return figures


# The estimate from a record's values

# Each figure the estimate needs, by the name of the row of records/noise.toml (and of
# signoff/captrim.toml for the multiplier's gain) that prints it. The values come from the record's
# values.csv, which signoff wrote; no configuration or limit is read here.
NEEDED = {
    'f0_det': 'noise_f0_det', 'f0_ref': 'noise_f0_ref',
    'swing_det': 'noise_swing_det', 'swing_ref': 'noise_swing_ref',
    'itail_det': 'noise_itail_det', 'itail_ref': 'noise_itail_ref',
    'si_det': 'noise_si_det', 'si_ref': 'noise_si_ref',
    'pair_det': 'noise_si_det_pair', 'pair_ref': 'noise_si_ref_pair',
    'injection_det': 'noise_si_det_injection', 'bank_det': 'noise_si_det_bank',
    'inductor_det': 'noise_si_det_inductor', 'other_det': 'noise_si_det_other',
    'bank_ref': 'noise_si_ref_bank',
    'vph_bias': 'noise_vph_bias_share', 'vph_pd': 'noise_vph_pd_share', 'vph_sf': 'noise_vph_sf_share',
    'ict_core': 'noise_ict_core_share', 'ict_bias': 'noise_ict_bias_share',
    'gm_det': 'noise_gm_pair_det', 'gm_ref': 'noise_gm_pair_ref',
    'stail_det': 'noise_stail_det', 'stail_ref': 'noise_stail_ref',
    'vn_pd_det': 'noise_vn_pd_det', 'vn_pd_ref': 'noise_vn_pd_ref',
    'vph_lf': 'noise_vph_lf', 'ict_lf': 'noise_ict_lf', 'push': 'noise_push',
    'kpd': 'pd_gain', 'sf_gain': 'noise_sf_gain',
}


def read_record(path, where):
    """Each needed figure from signoff's values.csv, by its row's name (NEEDED)."""
    if not os.path.exists(path):
        raise NoiseError(f'{path} is missing: signoff sim wrote no values')
    with open(path, newline='') as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {'row', 'where', 'value'} <= set(reader.fieldnames):
            raise NoiseError(f'{path} lacks the columns row, where, value')
        lines = [line for line in reader if line['where'] == where]
    values = {}
    for key, row in NEEDED.items():
        found = [line['value'] for line in lines if line['row'] == row]
        if len(found) != 1:
            raise NoiseError(f'{path}: {len(found)} values of row {row} at {where}, not 1')
        try:
            values[key] = float(found[0])
        except (TypeError, ValueError):
            raise NoiseError(f'{path}: row {row} at {where} is not a number: {found[0]!r}')
        if not math.isfinite(values[key]):
            raise NoiseError(f'{path}: row {row} at {where} is {found[0]}')
    return values


def estimate(v, inductance, f_lock, sens_deg, f_low, f_high):
    """Each contribution to the residual phase, rad rms over the band, and the total."""
    parts = {}
    for side in ('det', 'ref'):
        f0 = v[f'f0_{side}'] * 1e6
        amp = v[f'swing_{side}'] * 1e-3 / 2
        cap = tank_capacitance(f0, inductance)
        pair = v[f'pair_{side}'] * 1e-24
        factor = pair_factor(v[f'itail_{side}'] * 1e-3, amp, v[f'gm_{side}'] * 1e-3)
        tail = TAIL_FACTOR * v[f'stail_{side}'] * 1e-24
        si = v[f'si_{side}'] * 1e-24 - pair + factor * pair + tail
        density = locked_phase_noise(si, cap, amp, f_lock, f_low)
        parts[f'tank_{side}'] = {'rad': band_rms(density, f_low, f_high), 'si': si, 'cap': cap, 'amp': amp,
                                 'factor': factor, 'tail': tail, 'density': density}

    # Multiplier gm stages: each core carries half of the output, so its own phase error counts half
    for side in ('det', 'ref'):
        amp = v[f'swing_{side}'] * 1e-3 / 2
        density = 2 * (v[f'vn_pd_{side}'] * 1e-9) ** 2 / amp ** 2 / 4
        parts[f'pd_rf_{side}'] = {'rad': band_rms(density, f_low, f_high), 'density': density}

    gain = v['kpd'] * v['sf_gain']
    parts['pd_lf'] = {'rad': v['vph_lf'] * 1e-6 / gain, 'gain': gain}
    shift = abs(v['push']) * v['ict_lf'] * 1e-3
    parts['pushing'] = {'rad': shift / f_lock, 'hz': shift}

    sens = math.radians(sens_deg)
    for part in parts.values():
        part['af'] = part['rad'] / sens
    total = math.sqrt(sum(p['rad'] ** 2 for p in parts.values()))
    return parts, {'rad': total, 'af': total / sens}


LABELS = {
    'tank_det': 'Detector tank, white noise at the carrier, locked',
    'tank_ref': 'Reference tank, white noise at the carrier, locked',
    'pushing': 'Tank currents\' low-frequency noise, pushing the two frequencies apart',
    'pd_lf': 'Multiplier and followers at VPH, low frequency (no LO switching)',
    'pd_rf_det': 'Multiplier gm stage on the detector, at the carrier',
    'pd_rf_ref': 'Multiplier gm stage on the reference, at the carrier',
}


def write_doc(path, args, v, parts, total):
    rows = []
    for key in ('pushing', 'pd_lf', 'tank_det', 'tank_ref', 'pd_rf_det', 'pd_rf_ref'):
        p = parts[key]
        rows.append(f'| {LABELS[key]} | {1e6 * p["rad"]:.3g} | {math.degrees(p["rad"]) * 1e3:.3g} | {p["af"]:.3g} |')
    text = [
        '# Noise estimate',
        '',
        f'Written by `make noise` (benches/noise_estimate.py) from `{args.command}`, at commit {args.commit}, on '
        f'{datetime.date.today().isoformat()}. Edit the script or the bench, not this file.',
        '',
        'This is an estimate from .noise, not a simulation of noise in the running circuit: ngspice has no '
        'periodic noise analysis and its devices make no noise in a transient. Every density below comes from '
        '.noise at a DC operating point, or from a transient without noise, and the formulas and assumptions '
        'that turn it into the noise of the locked pair are given with it.',
        '',
        f'The equivalent input noise is **{total["af"]:.3g} aF rms** in a read-out band from {args.f_low:g} Hz to '
        f'{args.f_high:g} Hz, typical corner, extracted core. It is the residual phase noise '
        f'({1e6 * total["rad"]:.3g} urad, {1e3 * math.degrees(total["rad"]):.3g} mdeg rms) over the sensitivity.',
        '',
        '| Contribution | urad rms | mdeg rms | aF rms |',
        '|---|---|---|---|',
    ] + rows + [
        f'| Total (sum of powers) | {1e6 * total["rad"]:.3g} | {1e3 * math.degrees(total["rad"]):.3g} | '
        f'{total["af"]:.3g} |',
        '',
    ]
    text += SOURCES.format(
        si_det=v['si_det'], si_ref=v['si_ref'], pair_det=v['pair_det'],
        gm_det=v['gm_det'], itail=v['itail_det'], factor=parts['tank_det']['factor'],
        stail=v['stail_det'], tail=1e24 * parts['tank_det']['tail'], si_eff=1e24 * parts['tank_det']['si'],
        f0=v['f0_det'], swing=v['swing_det'], cap=1e15 * parts['tank_det']['cap'], f_lock=args.f_lock_mhz,
        density=parts['tank_det']['density'], push=v['push'], ict=v['ict_lf'],
        shift=parts['pushing']['hz'], vph=v['vph_lf'], kpd=v['kpd'], sf_gain=v['sf_gain'],
        vn_pd=v['vn_pd_det'], ict_core=v['ict_core'], ict_bias=v['ict_bias'], vph_sf=v['vph_sf'],
        vph_bias=v['vph_bias'], vph_pd=v['vph_pd'], sens=args.sens_deg, f_low=args.f_low, f_high=args.f_high,
        inductance=1e9 * args.inductance).split('\n')
    text += ['', '## The detector tank\'s noise at the carrier', '',
             'The shares of the noise bench\'s short-circuit density, before the pair\'s switching factor and the '
             f'tail are applied. The reference\'s total is {v["si_ref"]:.3g} pA^2/Hz, with its trim bank at code 32 '
             f'giving {v["bank_ref"]:.3g} pA^2/Hz.', '',
             '| Share | pA^2/Hz |', '|---|---|']
    names = {'pair': 'Cross-coupled pair, at balance', 'injection': 'Injection devices, network and 50 ohm source',
             'bank': 'Dummy bank\'s switches', 'inductor': 'Inductor\'s series resistance',
             'other': 'Every other device'}
    for group, label in names.items():
        text.append(f'| {label} | {v[group + "_det"]:.3g} |')
    text.append(f'| Total | {v["si_det"]:.3g} |')
    if args.table:
        if not os.path.exists(args.table):
            raise NoiseError(f'{args.table} is missing: signoff sim wrote no table')
        with open(args.table) as fh:
            table = [ln.rstrip('\n') for ln in fh if ln.strip()]
        text += ['', '## signoff\'s table', '',
                 'The figures above, as signoff printed them for the record\'s rows (spec/table.md of the run, '
                 'copied). Every row but the multiplier\'s gain and the followers\' gain is a stretch row with no limit.',
                 ''] + table
    with open(path, 'w') as fh:
        fh.write('\n'.join(text) + '\n')


SOURCES = """## How each part is made

**Tanks.** The noise bench (`benches/noise.sp`) holds the extracted ilo_pair with both inductors, both
injection networks on their 50 ohm sources, the multiplier, the followers and beta_ref, at code 32 in sense
mode. Each tank is shorted differentially by a noiseless probe, so its short-circuit current is the tank's
Norton noise current and the cross-coupled pair's differential loop is open. At the carrier (the bench's
f0 parameter, within a few MHz of the measured frequency) the detector's density is {si_det:.3g} pA^2/Hz and
the reference's {si_ref:.3g}. It counts the inductor's series resistance,
the pair, the injection devices with their network and the source's 50 ohm, the bank switches and every
other device that reaches the tank (table below). The pair's share at balance ({pair_det:.3g} pA^2/Hz) is
scaled for its switching by min(1, 4 I / (pi A gm)) = {factor:.3g}, with the tail current I = {itail:.3g} mA
and gm = {gm_det:.3g} mS a device, both at the operating point: both devices conduct only near the zero
crossings, where a noise current moves the phase most, and at the swing that a current-limited pair sets
this gives the pair gamma times the tank's own loss. The tail's drain noise at twice the carrier (a replica
of the tail at its own bias, {stail:.3g} pA^2/Hz) is added as {tail:.3g} pA^2/Hz, the quadrature part that a
hard-switched pair mixes onto the carrier, 16 / (9 pi^2) of it. All of it is assumed to reach the pair,
although the tail node's capacitance shunts part of it at twice the carrier, so this term is an upper
figure. The detector's tank then sees {si_eff:.3g} pA^2/Hz. The injection devices and bank switches are
counted at their operating point, as if stationary.

**Phase.** A parallel tank of differential capacitance C and peak differential amplitude A, driven by a
differential noise current of one-sided density S_i, has the free-running phase noise S_i / (2 C^2 A^2
(2 pi f)^2). Injection locking with the lock range f_L at the centre of the Adler range high-passes it at
f_L, so inside the read-out band it is flat at S_i / (2 C^2 A^2 (2 pi f_L)^2), here {density:.3g} rad^2/Hz
for the detector. C = {cap:.1f} fF is the capacitance that resonates {inductance:.2f} nH
(`netlist/ind_diff.spice`) at the bench's free-running frequency {f0:.1f} MHz, A is half the free-running
swing of {swing:.0f} mVpp from the same run, and f_L = {f_lock:g} MHz is the sense bench's lock range at tt
(`doc/lock_range.md`, commit 8872bbf, K over the phase slope at the centre). The two oscillators' noise is
uncorrelated and adds in power. The injection tone's own phase noise reaches both oscillators alike and,
with equal lock ranges, cancels in the residual inside the band. The multiplier at quadrature does not see
amplitude noise to first order.

**Pushing.** Low-frequency noise in a tank's current (the tail, the injection pair's tail, their mirror
diode and beta_ref's leg to that oscillator) moves its free-running frequency, and so its Adler phase by
the frequency shift over f_L. The bench integrates the noise of the difference between the two centre-tap
currents over the band ({ict:.3g} nA rms; beta_ref's shared noise cancels in the difference). At 100 Hz the
oscillator cores give {ict_core:.0f} % of its power, most of it in their mirror diodes (XMB, 2 by 0.5 um),
and beta_ref's two output legs {ict_bias:.0f} %, nearly all of it flicker noise. The same run measures the pushing: between the reference's bias 2 uA up and 2 uA
down, each read 10 ns after its step, the reference moves {push:.4g} Hz per uA of tank current against the
detector. That gives {shift:.3g} Hz rms between the
two free-running frequencies. Every source of the tank current is assumed to push as the bias does. This
is the largest part of the estimate. Larger mirror devices in the oscillators' bias and in beta_ref's legs
to them would lower it, since their flicker noise falls with gate area.

**Multiplier and followers.** The same bench integrates the noise at VPH over the band ({vph:.3g} uV rms) at
the DC operating point, with the off-chip load, and refers it to phase by the multiplier's gain and the
followers' gain at tt from the multiplier bench of the same record ({kpd:.3g} V/rad and {sf_gain:.3g}). At
100 Hz the followers give {vph_sf:.0f} % of its power, beta_ref's legs to them {vph_bias:.0f} % and the
multiplier {vph_pd:.2g} %. The LO's switching is not represented: the quads sit at their balanced bias, so
their own noise reaches the output all the time rather than only near the LO's crossings, and no noise at
the carrier is mixed down. Only the multiplier's small share depends on that. The gm stages' noise at the
carrier, which the switching mixes down as a phase error, is estimated apart: each gm stage's noise
referred to the tank that drives it ({vn_pd:.3g} nV/rtHz on the detector) is a phase noise of 2 v_n^2 / A^2,
and counts a quarter, since each core carries half of the output.

**Attofarads.** The phase is converted with the sensitivity {sens:g} deg/aF (the sense bench on the extracted
core at tt, the CI run of commit c2c0b6a in the README's table). The band runs from {f_low:g} Hz to {f_high:g}
Hz. The flicker noise in the pushing and VPH parts grows with the logarithm of the band's ratio, so a
longer measurement reads more. Only the typical corner is estimated. Mismatch, the supply's noise and any
noise of the injection source beyond its 50 ohm are not counted.

**Runs.** The record simulated Magic's extraction of ilo_pair with its fingers joined (the run's
cells.spice) and every other block as its schematic; signoff's table labels each row 'on the schematic'
for that reason. benches/noise_estimate.py checks that each device's share sums to the total that ngspice
printed. Its tests check the phase-noise formula against a noisy oscillator integrated in time, the pair's
factor against the current-limited result F = 1 + gamma, and the tail's factor against a switched tone."""


def main(argv=None):
    ap = argparse.ArgumentParser(description='Noise estimate from .noise')
    sub = ap.add_subparsers(dest='command_name', required=True)
    p = sub.add_parser('post', help='figures from the noise deck\'s files in $SIGNOFF_DIR')
    p.add_argument('folder', nargs='?', default=os.environ.get('SIGNOFF_DIR'))
    e = sub.add_parser('estimate', help='the estimate from a record and its doc')
    e.add_argument('--values', required=True, help='spec/values.csv of the record')
    e.add_argument('--table', help='spec/table.md of the record, copied into the doc')
    e.add_argument('--where', default='tt')
    e.add_argument('--inductance', type=float, default=1.7e-9)
    e.add_argument('--f-lock-mhz', type=float, required=True)
    e.add_argument('--sens-deg', type=float, required=True, help='sensitivity, deg/aF')
    e.add_argument('--f-low', type=float, default=1.0)
    e.add_argument('--f-high', type=float, default=1e3)
    e.add_argument('--command', default='')
    e.add_argument('--commit', default='')
    e.add_argument('doc')
    args = ap.parse_args(argv)
    try:
        if args.command_name == 'post':
            if not args.folder:
                raise NoiseError('no run folder: give one or set SIGNOFF_DIR')
            post(args.folder)
            return 0
        if not (args.f_lock_mhz > 0 and args.sens_deg > 0 and 0 < args.f_low < args.f_high):
            raise NoiseError('the lock range, sensitivity and band must be positive, the band rising')
        print(f'reading {args.values}')
        values = read_record(args.values, args.where)
        parts, total = estimate(values, args.inductance, args.f_lock_mhz * 1e6, args.sens_deg,
                                args.f_low, args.f_high)
        for key, part in parts.items():
            print(f'{key}: {1e6 * part["rad"]:.3g} urad rms, {part["af"]:.3g} aF rms')
        print(f'total: {1e6 * total["rad"]:.3g} urad rms, {total["af"]:.3g} aF rms')
        write_doc(args.doc, args, values, parts, total)
        print(f'wrote {args.doc}')
    except NoiseError as err:
        print(f'noise_estimate: {err}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
