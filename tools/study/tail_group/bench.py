import os, re, subprocess, sys, statistics as st
from concurrent.futures import ThreadPoolExecutor

# Corners: library section, temperature, reference scale (composite resistor)
CORNERS = {'tt': ('tt', 27, 1.0), 'ss': ('ss_hh', -40, 0.7237), 'ff': ('ff_ll', 85, 1.2403),
           'sf': ('sf', 27, 1.0), 'fs': ('fs', 27, 1.0)}
MC = {'tt': 'tt_mm', 'ss': 'ss_hh_mm', 'ff': 'ff_ll_mm'}
CORE_FF = 2.2  # uA, reference core at ff_hot
UNIT = "w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58"
IUNIT = float(os.environ.get('IUNIT', '0.76e-6'))
MB = int(os.environ.get('MB', '2'))
NTAIL = int(os.environ.get('NTAIL', '20'))


def reference(tag, supply, ramp):
    # ideal current into an MB-unit diode, outputs B1 (one unit) and the tail group
    current = f"{MB}*{IUNIT}*scale"
    source = f"pwl(0 0 10n {{{current}}})" if ramp else f"{{{current}}}"
    out = [f"Ir{tag} {supply} nb{tag} {source}"]
    out += [f"Xd{tag}_{j} nb{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt {UNIT}" for j in range(MB)]
    out += [f"Xb{tag} bd{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt {UNIT}", f"Vb{tag} ib{tag} bd{tag} 0"]
    out += [f"Xt{tag}_{j} td{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt {UNIT}" for j in range(NTAIL)]
    out += [f"Vt{tag} tail{tag} td{tag} 0"]
    return out


def deck(corner, stage, mode='ac', nmc=30, loopstage=None):
    section, temp, scale = CORNERS[corner]
    if mode == 'mc':
        section = MC[corner]
    tran = mode == 'tran'
    models = os.environ['STUDY_MODELS']
    supply = 'pwl(0 0 10n 0.6)' if tran else '0.6'
    L = ["* IF stage bench", f".lib {models}/corners.lib {section}",
         f".include {models}/res_xhigh_po_tc.spice", f".include {stage}", f".temp {temp}",
         f".param scale={scale}",
         f"Vdd1 vdd1 0 {supply}", f"Vdd2 vdd2 0 {supply}", f"Vdd3 vdd3 0 {supply}"]
    if tran:
        L += ["Vinp inp 0 pwl(0 0 10n 0.3)", "Vinn inn 0 pwl(0 0 10n 0.3)"]
    else:
        L += ["Vinp inp 0 dc 0.3 ac 0.5", "Vinn inn 0 dc 0.3 ac -0.5"]
    for k in (1, 2, 3):
        L += reference(k, 'vdd3', tran)

    # SPARE BRANCHES
    L += [f"Xs{j} sp nb1 0 0 sky130_fd_pr__nfet_01v8_lvt {UNIT}" for j in range(3)]
    L += ["Esp spx 0 ib1 0 1", "Vspm spx sp 0"]

    # STAGES
    if loopstage:
        L += [f".include {loopstage}",
              "X1 inp inn o1p o1n vdd1 0 tail1 ib1 c1 cb1 ifstage_lb", "Lbrk c1 cb1 1e9", "Cinj cb1 vlg 1",
              "Vlg vlg 0 dc 0 ac 1"]
    else:
        L += ["X1 inp inn o1p o1n vdd1 0 tail1 ib1 ifstage"]
    L += ["X2 o1p o1n o2p o2n vdd2 0 tail2 ib2 ifstage", "X3 o2p o2n o3p o3n vdd2 0 tail3 ib3 ifstage",
          "CL1 o1p 0 50f", "CL2 o1n 0 50f", "CL3 o2p 0 50f", "CL4 o2n 0 50f",
          "CL5 o3p 0 150f", "CL6 o3n 0 150f"]
    nodes = ['inp', 'vdd1', 'tail1', 'ib1', 'nb1', 'x1.ct', 'x1.pb', 'x1.cs', 'x1.cr', 'x1.nbp', 'x1.gn1', 'x1.gp1', 'x1.da']
    if loopstage:
        nodes = [n.replace('x1.ct', 'c1') for n in nodes]
    op_echo = ('echo "OP istage $&istage itail $&itail ib $&ibr ispare $&ispare iin $&iin vcm $&vcm vod $&vod '
               + ' '.join(f'{n} $&v({n})' for n in nodes) + '"')
    op = ["let istage = -i(Vdd1)", "let itail = i(Vt1)", "let ibr = i(Vb1)", "let ispare = i(Vspm)",
          "let iin = -i(Vinp)", "let vcm = (v(o1p)+v(o1n))/2", "let vod = v(o1p)-v(o1n)", op_echo]
    acm = ["let g = vdb(o1p,o1n)", "meas ac gpk max g", "let gl = g - gpk + 3",
           "meas ac fl when gl=0 rise=1", "meas ac fh when gl=0 fall=last", "let bw = fh - fl",
           'echo "AC gain_db $&gpk fl_hz $&fl fh_hz $&fh bw_hz $&bw"']
    if not tran:
        # Starting guess for every operating point. Without it a mismatch sample can converge to a false
        # solution with nbp far below ground.
        guess = {'nbp': 0.55, 'ct': 0.33, 'pb': 0.2}
        L.append(".nodeset " + " ".join(f"v(x{k}.{n})={v}" for k in (1, 2, 3) for n, v in guess.items())
                 + " " + " ".join(f"v(tail{k})=0.08 v(ib{k})=0.06" for k in (1, 2, 3)))

    # CONTROL
    C = [".control", "set num_threads=1"]
    if mode == 'mc':
        C += ["setseed 20261220", f"repeat {nmc}", "mc_source", "op"] + op + ["ac dec 20 1k 1g"] + acm + ["end"]
    elif mode == 'loop':
        C += ["op"] + op + ["alter Vinp acmag=0", "alter Vinn acmag=0", "ac dec 40 1 1g",
              "let t = -v(c1)/v(cb1)", "let tdb = db(t)", "let tph = 180/pi*cph(t)",
              "meas ac t0 find tdb at=10", "meas ac ph0 find tph at=10",
              "meas ac fu when tdb=0 fall=1", "meas ac phu find tph when tdb=0 fall=1",
              "let pm = 180 + phu - ph0", 'echo "LOOP t0_db $&t0 fu_hz $&fu pm_deg $&pm"']
    elif mode == 'tran':
        C += ["tran 2n 30u 0 2n",
              "meas tran cm1 find v(x1.ct) at=1u", "meas tran cm5 find v(x1.ct) at=5u",
              "meas tran cm10 find v(x1.ct) at=10u", "meas tran cm20 find v(x1.ct) at=29.9u",
              "meas tran pb20 find v(x1.pb) at=29.9u", "meas tran ib20 find v(ib1) at=29.9u",
              "meas tran i20 find i(Vdd1) at=29.9u", "meas tran cmmax max v(x1.ct) from=11n to=29.9u",
              'echo "TRAN cm1 $&cm1 cm5 $&cm5 cm10 $&cm10 cm20 $&cm20 pb20 $&pb20 ib20 $&ib20 i20 $&i20 cmmax $&cmmax"']
    else:
        C += ["op"] + op + ["ac dec 40 1k 1g"] + acm
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


def kv(line):
    f = line.split()[1:]
    out = {}
    for a, b in zip(f[::2], f[1::2]):
        try:
            out[a] = float(b)
        except ValueError:
            out[a] = float('nan')
    return out


def run(path):
    d = os.path.dirname(path)
    with open(os.path.join(d, 'log'), 'w') as log:
        subprocess.run(['ngspice', '-b', os.path.basename(path)], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    return open(os.path.join(d, 'log')).read()


def simulate(work, stage, mode='ac', corners=('tt', 'ss', 'ff'), nmc=30, loopstage=None):
    paths = []
    for c in corners:
        d = os.path.join(work, f'{mode}_{c}')
        os.makedirs(d, exist_ok=True)
        p = os.path.join(d, 'tb.sp')
        open(p, 'w').write(deck(c, stage, mode, nmc, loopstage))
        paths.append(p)
    with ThreadPoolExecutor(2) as pool:
        logs = list(pool.map(run, paths))
    res = {}
    for c, t in zip(corners, logs):
        res[c] = {tag: [kv(l) for l in re.findall(rf'^{tag} .*$', t, re.M)] for tag in ('OP', 'AC', 'LOOP', 'TRAN')}
    return res


def total(o, c):
    scale = CORNERS[c][2]
    return o['istage'] * 1e6 + o['ispare'] * 1e6 + (MB * IUNIT * 1e6 + CORE_FF / 1.2403) * scale


def nan(d, k):
    return d.get(k, float('nan'))


# TABLES

def corner_table(res):
    rows = ["| corner | gain dB | lower kHz | upper MHz | BW MHz | stage uA | tail uA | B1 uA | spares uA | total uA | out CM V | tail V | IB V | pb V |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        if not r['OP'] or not r['AC']:
            rows.append(f"| {c} | failed |")
            continue
        o, a = r['OP'][0], r['AC'][0]
        rows.append(f"| {c} | {a['gain_db']:.2f} | {a['fl_hz']/1e3:.0f} | {a['fh_hz']/1e6:.1f} | {a['bw_hz']/1e6:.1f} | "
                    f"{o['istage']*1e6:.2f} | {o['itail']*1e6:.2f} | {o['ib']*1e6:.3f} | {o['ispare']*1e6:.2f} | {total(o, c):.2f} | "
                    f"{o['vcm']:.3f} | {o['tail1']:.3f} | {o['ib1']:.3f} | {o['x1.pb']:.3f} |")
    return "\n".join(rows)


def loop_table(res):
    rows = ["| corner | CM loop gain dB | unity MHz | phase margin deg |", "|---|---|---|---|"]
    for c, r in res.items():
        lp = r['LOOP'][0] if r['LOOP'] else {}
        rows.append(f"| {c} | {nan(lp, 't0_db'):.1f} | {nan(lp, 'fu_hz')/1e6:.3f} | {nan(lp, 'pm_deg'):.0f} |")
    return "\n".join(rows)


def tran_table(res, work):
    rows = ["| corner | CM at 1 us V | CM at 5 us V | CM at 10 us V | CM at 30 us / op V | pb at 30 us / op V | IB at 30 us / op V | stage uA at 30 us / op | highest CM after the ramp V |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        t = (r['TRAN'] or [{}])[0]
        found = re.findall(r'^OP .*$', open(os.path.join(work, f'ac_{c}', 'log')).read(), re.M)
        o = kv(found[0]) if found else {}
        rows.append(f"| {c} | {nan(t, 'cm1'):.3f} | {nan(t, 'cm5'):.3f} | {nan(t, 'cm10'):.3f} | {nan(t, 'cm20'):.3f} / {nan(o, 'x1.ct'):.3f} | "
                    f"{nan(t, 'pb20'):.3f} / {nan(o, 'x1.pb'):.3f} | {nan(t, 'ib20'):.3f} / {nan(o, 'ib1'):.3f} | "
                    f"{-nan(t, 'i20')*1e6:.2f} / {nan(o, 'istage')*1e6:.2f} | {nan(t, 'cmmax'):.3f} |")
    return "\n".join(rows)


def mc_table(res):
    rows = ["| corner (samples) | gain mean / mean - 3 sigma dB | BW mean / mean - 3 sigma MHz | stage mean uA (sigma %) | total mean + 3 sigma uA | input offset 3 sigma mV |",
            "|---|---|---|---|---|---|"]
    for c, r in res.items():
        ops, acs = r['OP'], r['AC']
        n = min(len(ops), len(acs))
        if n < 3:
            rows.append(f"| {c} | failed ({n}) |")
            continue
        g = [a['gain_db'] for a in acs[:n]]
        b = [a['bw_hz'] / 1e6 for a in acs[:n]]
        i = [o['istage'] * 1e6 for o in ops[:n]]
        tot = [total(o, c) for o in ops[:n]]
        vin = [o['vod'] * 1e3 / 10 ** (a['gain_db'] / 20) for o, a in zip(ops[:n], acs[:n])]
        rows.append(f"| {c} ({n}) | {st.mean(g):.2f} / {st.mean(g)-3*st.stdev(g):.2f} | {st.mean(b):.1f} / {st.mean(b)-3*st.stdev(b):.1f} | "
                    f"{st.mean(i):.2f} ({100*st.stdev(i)/st.mean(i):.2f}) | {st.mean(tot)+3*st.stdev(tot):.2f} | {3*st.pstdev(vin):.1f} |")
    return "\n".join(rows)


if __name__ == '__main__':
    # usage: bench.py work stage.sp [ac|mc|loop|tran] [loop-variant.sp]
    work, stage = sys.argv[1], os.path.abspath(sys.argv[2])
    mode = sys.argv[3] if len(sys.argv) > 3 else 'ac'
    loopstage = os.path.abspath(sys.argv[4]) if len(sys.argv) > 4 else None
    corners = tuple(os.environ.get('CORNERS', 'tt ss ff').split())
    res = simulate(work, stage, mode, corners, loopstage=loopstage)
    table = {'ac': corner_table, 'mc': mc_table, 'loop': loop_table, 'tran': lambda r: tran_table(r, work)}[mode]
    print(table(res))
