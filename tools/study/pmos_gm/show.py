import os, re, sys

# reference cost at ff: core, feed, start-up (composite law) plus four branches
work, corners = sys.argv[1], sys.argv[2:]
scale = {'tt': 1.0, 'ss': 0.7237, 'ff': 1.2403}
if os.environ.get('REF') == 'xhigh':
    scale = {'tt': 1.0, 'ss': 0.5689, 'ff': 1.6044}


def fields(text, tag):
    m = re.search(rf'^{tag} (.*)$', text, re.M)
    if not m:
        return {}
    items = m.group(1).split()
    out = {}
    for k, v in zip(items[::2], items[1::2]):
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = float('nan')
    return out


for c in corners:
    t = open(f'{work}/{c}.log').read()
    o, a, p, d = fields(t, 'OP'), fields(t, 'AC'), fields(t, 'LOOP'), fields(t, 'DEV')
    o.update(fields(t, 'CT'))
    if not o or not a:
        print(c, 'failed'); continue
    ref = 2.8 / 1.6044 * scale[c] + 4 * o['ibr'] * 1e6
    print(f"{c}: gain {a['gain_db']:.2f} dB fl {a['fl_hz']/1e3:.0f} kHz fh {a['fh_hz']/1e6:.1f} MHz "
          f"bw {a['bw_hz']/1e6:.1f} | stage {o['istage']*1e6:.2f} total {o['istage']*1e6+ref:.2f} uA "
          f"| cm {o['vcm']:.3f} ct {o.get('ct', float('nan')):.3f} nb {o['nb']:.3f} vgp {o['vgp']:.3f} x {o['x']:.3f} y {o['y']:.3f} "
          f"ibr {o['ibr']*1e6:.3f} err {o['ierr']:.1f}% | loop {p.get('t0_db',0):.1f} dB "
          f"fu {p.get('fu_hz',0)/1e6:.2f} MHz pm {p.get('pm_deg',0):.0f}")
    if d:
        print(f"    unit id {abs(d['pid'])*1e9:.0f} nA gm/id {d['pgm']/abs(d['pid']):.1f} gm/gds {d['pgm']/d['pgds']:.1f} replica unit {abs(d['rid'])*1e9:.0f} nA")
