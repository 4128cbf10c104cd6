import sys

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35_tc"

# DEFAULTS
P = dict(nn=2, npu=7, nrep=4, nser=4, wnu=4.0, wpu=1.5, l=0.35, ln=0.35, lrb=350.0, lrbp=350.0,
         ccw=6.9, ccpw=7.42, load='comp', lxl=2.5, lnl=105.0, apw=150.0, ppw=50.0,
         na=2, wa=1.16, la=0.35, abody='0', lra=37.6, wb=2.0, lb=0.5, lrbb=228.4, cnw='100f', wcx=120.0,
         body='res', lrd=1333.0, wd=0.42, ld=0.35, nd=1, ndt=0, wc=0.0, lup=500.0, ldn=300.0, ofs=1, ofsf=0.4,
         nwell='vgp', npn=1, dva=0.0, dvr=0.0, out='ifstage.sp')
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    P[key] = value if isinstance(P[key], str) else type(P[key])(value)


def fet(name, d, g, s, b, kind, w, l):
    a, p = 0.29 * w, 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8_lvt w={w} l={l} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"


l, wp = P['l'], P['wpu']
body = {'ct': 'ct', 'ext': 'vbx', 'gen': 'vb', 'res': 'vb'}[P['body']]
well = {'vgp': 'vgp', 'vdd': 'vdd', 'ext': 'vwx'}[P['nwell']]
L = ["* IF stage: current reuse, NMOS in a deep n-well pocket with forward body bias, 0.6 V",
     ".subckt ifstage inp inn outp outn vdd x y yb vbx vwx"]

L.append("* REPLICA AND CURRENT LOOP")
gr = "vgr" if P['dvr'] else "vgp"
for k in range(P['nrep']):
    nodes = ["vdd"] + [f"xr{k}_{j}" for j in range(1, P['nser'])] + ["x"]
    for j in range(P['nser']):
        L.append(fet(f"Xr{k}_{j}", nodes[j + 1], gr, nodes[j], well, "pfet", wp, l))
if P['dvr']:
    L.append(f"Vdvr vgr vgp {P['dvr']}")
if P['dva']:
    L.append(f"Vdva xa x {P['dva']}")
for k in range(P['na']):
    L.append(fet(f"Xa{k}", "y", "xa" if P['dva'] else "x", "0", body if P['abody'] == 'pocket' else '0', "nfet", P['wa'], P['la']))
L += [mim("Xcx", "x", "0", P['wcx']),
      f"Xra vdd y 0 {XHIGH} l={P['lra']}",
      fet("Xb", "vgp", "yb", "0", "0", "nfet", P['wb'], P['lb']),
      f"Xrb vdd vgp 0 {XHIGH} l={P['lrbb']}",
      f"Cnw vgp 0 {P['cnw']}"]

if P['body'] == 'gen':
    L.append("* BODY GENERATOR")
    for k in range(P['nd']):
        L.append(fet(f"Xd{k}", "vb", "vb", "0", "vb", "nfet", P['wd'], P['ld']))
    L.append(f"Xrd vdd vb 0 {XHIGH} l={P['lrd']}")
if P['body'] == 'res':
    L.append("* BODY FEED")
    L.append(f"Xrd vdd vb 0 {XHIGH} l={P['lrd']}")
    for k in range(P['ndt']):
        L.append(fet(f"Xd{k}", "vb", "vb", "0", "vb", "nfet", P['wd'], P['ld']))
    if P['wc'] > 0:
        L.append(fet("Xc", "0", "0", "0", "vb", "nfet", P['wc'], l))

L.append("* COUPLING")
cb = lambda s: f"({s}+sw_cap_mim_dw*1e6)**2"
L += [mim("Xcn1", "inp", "gn1", P['ccw']), mim("Xcp1", "inp", "gp1", P['ccpw']),
      mim("Xcn2", "inn", "gn2", P['ccw']), mim("Xcp2", "inn", "gp2", P['ccpw']),
      f"Cbp1 inp 0 {{0.1*sw_cap_mim_ca*({cb(P['ccw'])}+{cb(P['ccpw'])})}}",
      f"Cbp2 inn 0 {{0.1*sw_cap_mim_ca*({cb(P['ccw'])}+{cb(P['ccpw'])})}}"]

L.append("* GATE BIAS")
gb1, gb2 = ('vgn1', 'vgn2') if P['ofs'] else ('vgn', 'vgn')
if P['lup'] > 0 and P['ofs']:
    tn, tp = ('tnq', 'tpq') if P['ofsf'] < 1 else ('tn', 'tp')
    L += [f"Xgu1 vdd vgn1 0 {XHIGH} l={P['lup']}", f"Xgd1 vgn1 {tn} 0 {XHIGH} l={P['ldn']}",
          f"Xgu2 vdd vgn2 0 {XHIGH} l={P['lup']}", f"Xgd2 vgn2 {tp} 0 {XHIGH} l={P['ldn']}"]
elif P['lup'] > 0:
    L += [f"Xgu vdd vgn 0 {XHIGH} l={P['lup']}", f"Xgd vgn ct 0 {XHIGH} l={P['ldn']}"]
else:
    gb1, gb2 = ('tn', 'tp') if P['ofs'] else ('ct', 'ct')
L += [f"Xbn1 gn1 {gb1} 0 {XHIGH} l={P['lrb']}", f"Xbn2 gn2 {gb2} 0 {XHIGH} l={P['lrb']}",
      f"Xbp1 gp1 vgp 0 {XHIGH} l={P['lrbp']}", f"Xbp2 gp2 vgp 0 {XHIGH} l={P['lrbp']}"]

L.append("* CORE")
for k in range(P['nn']):
    L.append(fet(f"Xn1_{k}", "outn", "gn1", "0", body, "nfet", P['wnu'], P['ln']))
    L.append(fet(f"Xn2_{k}", "outp", "gn2", "0", body, "nfet", P['wnu'], P['ln']))
for k in range(P['npu']):
    L.append(fet(f"Xp1_{k}", "outn", "gp1", "vdd", well, "pfet", wp, l))
    L.append(fet(f"Xp2_{k}", "outp", "gp2", "vdd", well, "pfet", wp, l))

L.append("* LOAD")
if P['load'] == 'comp':
    f, nd = P['ofsf'], "sky130_fd_pr__res_generic_nd w=0.42"
    L.append(f"Xl1 outp tp 0 {XHIGH} l={P['lxl']}")
    if f < 1:
        L += [f"Xl2 tp tpq 0 {nd} l={P['lnl']*(1-f):.4g}", f"Xl2q tpq ct 0 {nd} l={P['lnl']*f:.4g}",
              f"Xl3q ct tnq 0 {nd} l={P['lnl']*f:.4g}", f"Xl3 tnq tn 0 {nd} l={P['lnl']*(1-f):.4g}"]
    else:
        L += [f"Xl2 tp ct 0 {nd} l={P['lnl']}", f"Xl3 ct tn 0 {nd} l={P['lnl']}"]
    L.append(f"Xl4 tn outn 0 {XHIGH} l={P['lxl']}")
else:
    L += [f"Xl1 outp ct 0 {XHIGH} l={P['lxl']}", f"Xl2 ct outn 0 {XHIGH} l={P['lxl']}"]

# NPN hand term counts only the grounded n+ inside the pocket
pocket = body
grounded = 2 * P['nn'] * P['wnu'] + (P['na'] * P['wa'] if P['abody'] == 'pocket' else 0)
if P['body'] == 'gen':
    grounded += P['nd'] * P['wd']
if P['body'] == 'res':
    grounded += 2 * P['wc'] + P['ndt'] * P['wd']
an = 0.29 * grounded
L += ["* POCKET",
      f"Cpw {pocket} vdd {{sw_pw_dnw_cj*1e-12*{P['apw']}+3.743e-16*sw_func_pw_dnw_cj*{P['ppw']}}}",
      f"Bnpn vdd 0 I={{npnon*{P['npn']}*40e-9*{an:.4g}*exp((v({pocket})-0.5)/0.0425)}}",
      ".ends ifstage"]
open(P['out'], 'w').write("\n".join(L) + "\n")
