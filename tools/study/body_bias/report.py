import os
import re
import statistics as st
import sys

import sweep

LAW = sweep.LAW['comp']
IREF = 0.63
opts = dict(iref=f'{IREF}u')
work = sweep.run(os.path.join(sys.argv[1], 'final'), [], dict(opts))
sweep.run(work, [], dict(opts), corners=('tt', 'ss', 'ff'), mc=True)
res = sweep.summary(work, opts)


def kv(tag, c):
    return sweep.kv(open(f'{work}/{c}/log').read(), tag)


def ref_cost(c, ibr):
    return LAW['core'] * LAW[c] / LAW['ff'], 4 * ibr


print('| corner | gain dB | lower kHz | upper MHz | BW MHz | stage uA | reference core uA | four branches uA | total uA | output CM V | loop T0 dB | loop fu MHz | loop PM deg |')
print('|---|---|---|---|---|---|---|---|---|---|---|---|---|')
for c in ('tt', 'ss', 'ff'):
    r = res[c]
    core, branches = ref_cost(c, r['ibr'] * 1e6)
    print(f"| {c} | {r['gain_db']:.2f} | {r['fl_hz']/1e3:.0f} | {r['fh_hz']/1e6:.1f} | {r['bw_hz']/1e6:.1f} | "
          f"{r['istage']*1e6:.2f} | {core:.2f} | {branches:.2f} | {r['total']:.2f} | {r['vcm']:.3f} | "
          f"{r['t0_db']:.1f} | {r['fu_hz']/1e6:.2f} | {r['pm_deg']:.0f} |")
print()
print('| corner | ct V | NMOS gate bias vgn1 V | PMOS gate and well vgp V | pocket body vb V | replica node x V | loop node y V | bench diode V | NPN hand term nA |')
print('|---|---|---|---|---|---|---|---|---|')
for c in ('tt', 'ss', 'ff'):
    r, b = res[c], kv('BIAS', c)
    print(f"| {c} | {r['ct']:.3f} | {b['vgn']:.3f} | {r['vgp']:.3f} | {r['vb']:.3f} | {r['x']:.3f} | {r['y']:.3f} | "
          f"{b['nb']:.3f} | {r['inpn']*1e9:.1f} |")
print()
print('| corner | branch current uA | branch error vs its diode | branch output V / diode V | core PMOS unit uA | core unit / replica-equivalent unit | core NMOS unit uA |')
print('|---|---|---|---|---|---|---|')
for c in ('tt', 'ss', 'ff'):
    r, b = res[c], kv('BIAS', c)
    iref = IREF * LAW[c]
    print(f"| {c} | {r['ibr']*1e6:.3f} | {100*(r['ibr']*1e6/iref-1):+.1f} % | {r['x']:.3f} / {b['nb']:.3f} | "
          f"{b['ipunit']*1e6:.3f} | {b['ipunit']/r['ibr']:.2f} | {b['inunit']*1e6:.3f} |")
print()
print('| mismatch, 30 samples | gain mean / mean - 3 sigma dB | BW mean / mean - 3 sigma MHz | stage current mean uA (sigma) | total mean + 3 sigma uA | input offset 3 sigma mV |')
print('|---|---|---|---|---|---|')
for c in ('tt', 'ss', 'ff'):
    t = open(f'{work}/mc_{c}/log').read()
    op = [dict(zip(*[iter(l.split()[1:])] * 2)) for l in re.findall(r'^MCOP .*$', t, re.M)]
    ac = [dict(zip(*[iter(l.split()[1:])] * 2)) for l in re.findall(r'^MCAC .*$', t, re.M)]
    g = [float(x['gain_db']) for x in ac]
    bw = [float(x['bw_hz']) / 1e6 for x in ac]
    i = [float(x['istage']) * 1e6 for x in op]
    tot = [a + LAW['core'] * LAW[c] / LAW['ff'] + 4 * float(x['ibr']) * 1e6 for a, x in zip(i, op)]
    vin = [float(x['vod']) * 1e3 / 10 ** (gg / 20) for x, gg in zip(op, g)]
    print(f"| {c} ({len(g)}) | {st.mean(g):.2f} / {st.mean(g)-3*st.stdev(g):.2f} | {st.mean(bw):.1f} / {st.mean(bw)-3*st.stdev(bw):.1f} | "
          f"{st.mean(i):.2f} ({100*st.stdev(i)/st.mean(i):.1f} %) | {st.mean(tot)+3*st.stdev(tot):.2f} | {3*st.pstdev(vin):.1f} |")
