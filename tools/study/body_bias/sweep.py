import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
LAW = {'comp': {'tt': 1.0, 'ss': 0.7237, 'ff': 1.2403, 'core': 2.8 * 1.2403 / 1.6044},
       'xhigh': {'tt': 1.0, 'ss': 0.5689, 'ff': 1.6044, 'core': 2.8}}
CORNERS = {'tt': ('tt', 27), 'ss': ('ss_hh', -40), 'ff': ('ff_ll', 85)}


def kv(text, tag):
    m = re.search(rf'^{tag} (.*)$', text, re.M)
    if not m:
        return {}
    f = m.group(1).split()
    return {k: float(v) for k, v in zip(f[::2], f[1::2])}


def deck(work, template, corner, temp, scale, opts, mm=''):
    body = {'ct': 'ct', 'ext': 'vbx', 'gen': 'vb', 'res': 'vb'}[opts.get('body', 'res')]
    models = os.environ['STUDY_MODELS']
    text = open(os.path.join(HERE, template)).read()

    # Paths go in last, so that a placeholder word inside a path is never replaced.
    for a, b in [('CORNER', corner + mm), ('TEMP', str(temp)),
                 ('SCALE', str(scale)), ('IREF', opts.get('iref', '0.63u')),
                 ('VBX', str(opts.get('vbx', 0))), ('NPNON', '1' if corner.startswith('ff') else '0'),
                 ('VWX', str(opts.get('vwx', 0.6))), ('POCKET', body),
                 ('@LIB@', os.path.join(models, 'corners.lib')),
                 ('@MODEL@', os.path.join(models, 'res_xhigh_po_tc.spice')),
                 ('@STAGE@', os.path.join(work, 'ifstage.sp'))]:
        text = text.replace(a, b)
    return text


def run(work, gen_args, opts, corners=('tt', 'ss', 'ff'), mc=False):
    os.makedirs(work, exist_ok=True)
    subprocess.run(['python3', os.path.join(HERE, 'gen.py'), f'out={work}/ifstage.sp'] + gen_args, check=True)
    law = LAW[opts.get('ref', 'comp')]
    for a in gen_args:
        if a.startswith('body='):
            opts['body'] = a.split('=')[1]
    jobs = []
    for c in corners:
        corner, temp = CORNERS[c]
        tag = ('mc_' if mc else '') + c
        os.makedirs(f'{work}/{tag}', exist_ok=True)
        open(f'{work}/{tag}/tb.sp', 'w').write(
            deck(work, 'mc.sp.in' if mc else 'tb_corner.sp.in', corner, temp, law[c], opts, '_mm' if mc else ''))
        jobs.append(tag)

    def go(tag):
        with open(f'{work}/{tag}/log', 'w') as log:
            subprocess.run(['ngspice', '-b', 'tb.sp'], cwd=f'{work}/{tag}', stdout=log, stderr=subprocess.STDOUT)

    # two ngspice processes at a time
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(go, jobs))
    return work


def summary(work, opts, corners=('tt', 'ss', 'ff')):
    law = LAW[opts.get('ref', 'comp')]
    out = {}
    for c in corners:
        t = open(f'{work}/{c}/log').read()
        o, a, p = kv(t, 'OP'), kv(t, 'AC'), kv(t, 'LOOP')
        if not o or not a:
            out[c] = None
            continue
        ref = law['core'] * law[c] / law['ff'] + 4 * o['ibr'] * 1e6
        out[c] = dict(o, **a, **p, total=o['istage'] * 1e6 + ref)
    return out
