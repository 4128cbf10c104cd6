import math, sys

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35_tc"

# DEFAULTS
P = dict(nn=4, wn=2.0, ln=0.35, np=20, wp=1.0, lp=0.35, nr=1,
         ccw=6.0, ccpw=8.0, cnn=2.5, cnnk=1.0, lrb=350.0, lxl=0.72, lnl=89.0,
         lbody=1000.0, lbot=0.0, botnode='tail', apw=60.0, ppw=40.0, cnw=30.0, cnwm=15.0,
         nc=1, wc=4.0, lc=1.0, cbody='nbp', ls1=350.0, ls2=350.0, lr1=200.0, lr2=800.0,
         loop=0, cm='ota', wo=10.0, lo=0.35, no=1, owell='da', ccomp=0.0, cct=0.0, clead=0.0, out='ifstage.sp')
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    P[key] = type(P[key])(value)


def fet(name, d, g, s, b, kind, w, l):
    area, perim = 0.29 * w, 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8_lvt w={w} l={l} "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")


def xpo(name, a, b, length):
    return f"{name} {a} {b} vss {XHIGH} l={length}"


def mim(name, top, bottom, w):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w:.4g} l={w:.4g}"


def plate(w):
    return f"0.1*sw_cap_mim_ca*({w:.4g}+sw_cap_mim_dw*1e6)**2"


ports = "inp inn outp outn vdd vss tail ib"
sense = "ct"
name = "ifstage"
if P['loop']:
    # The loop-gain variant brings out the centre tap and the sense input so that the bench can break the loop.
    ports += " ctx cbx"
    sense = "cbx"
    name = "ifstage_lb"
cross = P['cnn'] * math.sqrt(P['cnnk'])
L = ["* IF stage: complementary pair on a reference tail group, CM loop on the one-unit branch, 0.6 V",
     f".subckt {name} {ports}"]
if P['loop']:
    L.append("Vctx ctx ct 0")

L += ["* COUPLING",
      mim("Xcn1", "inp", "gn1", P['ccw']), mim("Xcp1", "inp", "gp1", P['ccpw']),
      mim("Xcn2", "inn", "gn2", P['ccw']), mim("Xcp2", "inn", "gp2", P['ccpw']),
      f"Cbp1 inp vss {{{plate(P['ccw'])}+{plate(P['ccpw'])}}}",
      f"Cbp2 inn vss {{{plate(P['ccw'])}+{plate(P['ccpw'])}}}"]
if cross > 0:
    L += ["* CROSS-COUPLED CAPACITORS",
          mim("Xnn1", "outp", "gn1", cross), mim("Xnn2", "outn", "gn2", cross),
          f"Cnb1 outp vss {{{plate(cross)}}}", f"Cnb2 outn vss {{{plate(cross)}}}"]

L += ["* GATE BIAS",
      xpo("Xbn1", "gn1", "vdd", P['lrb']), xpo("Xbn2", "gn2", "vdd", P['lrb']),
      xpo("Xbp1", "gp1", "pb", P['lrb']), xpo("Xbp2", "gp2", "pb", P['lrb'])]

L.append("* NMOS PAIR")
for k in range(P['nn']):
    L.append(fet(f"Xn1_{k}", "outn", "gn1", "tail", "nbp", "nfet", P['wn'], P['ln']))
    L.append(fet(f"Xn2_{k}", "outp", "gn2", "tail", "nbp", "nfet", P['wn'], P['ln']))
L.append("* PMOS PAIR")
for k in range(P['np']):
    L.append(fet(f"Xp1_{k}", "outn", "gp1", "vdd", "ct", "pfet", P['wp'], P['lp']))
    L.append(fet(f"Xp2_{k}", "outp", "gp2", "vdd", "ct", "pfet", P['wp'], P['lp']))

L += ["* LOAD",
      xpo("Xl1", "outp", "tp", P['lxl']),
      f"Xl2 tp ct vss sky130_fd_pr__res_generic_nd w=0.42 l={P['lnl']}",
      f"Xl3 ct tn vss sky130_fd_pr__res_generic_nd w=0.42 l={P['lnl']}",
      xpo("Xl4", "tn", "outn", P['lxl'])]

L += ["* POCKET BODY", xpo("Xpk1", "vdd", "nbp", P['lbody'])]
if P['lbot'] > 0:
    L.append(xpo("Xpk2", "nbp", P['botnode'], P['lbot']))

L += ["* CM SENSE AND TARGET",
      xpo("Xs1", "vdd", "cs", P['ls1']), xpo("Xs2", "cs", sense, P['ls2']),
      xpo("Xr1", "vdd", "cr", P['lr1']), xpo("Xr2", "cr", "vss", P['lr2'])]

L.append("* CM PAIR ON THE ONE-UNIT BRANCH")
body = {'nbp': 'nbp', 'vss': 'vss'}[P['cbody']]
left = 'da' if P['cm'] == 'ota' else 'vdd'
for k in range(P['nc']):
    L.append(fet(f"Xca_{k}", left, "cs", "ib", body, "nfet", P['wc'], P['lc']))
    L.append(fet(f"Xcb_{k}", "pb", "cr", "ib", body, "nfet", P['wc'], P['lc']))
if P['cm'] == 'ota':
    L.append("* CM MIRROR LOAD")
    for k in range(P['no']):
        L.append(fet(f"Xmd_{k}", "da", "da", "vdd", P['owell'], "pfet", P['wo'], P['lo']))
        L.append(fet(f"Xmo_{k}", "pb", "da", "vdd", P['owell'], "pfet", P['wo'], P['lo']))
    if P['ccomp'] > 0:
        L += [mim("Xcc", "pb", "vss", P['ccomp']), f"Cccb pb vss {{{plate(P['ccomp'])}}}"]
    P['nr'] = 0
if P['clead'] > 0:
    L += [mim("Xcl", sense, "cs", P['clead']), f"Cclb {sense} vss {{{plate(P['clead'])}}}"]
if P['cct'] > 0:
    L += [mim("Xct", "ct", "vss", P['cct']), f"Cctb ct vss {{{plate(P['cct'])}}}"]
if P['nr'] > 0:
    L.append("* PMOS REPLICA")
for k in range(P['nr']):
    L.append(fet(f"Xrp_{k}", "pb", "pb", "vdd", "ct", "pfet", P['wp'], P['lp']))

L += ["* WELL AND POCKET CAPACITANCE",
      f"Cnw ct vss {P['cnw']}f",
      *([f"Cnwm da vss {P['cnwm']}f"] if P['cm'] == 'ota' else []),
      f"Cpw nbp vdd {{sw_pw_dnw_cj*1e-12*{P['apw']}+3.743e-16*sw_func_pw_dnw_cj*{P['ppw']}}}",
      f".ends {name}"]
open(P['out'], 'w').write("\n".join(L) + "\n")
