import sys

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35_tc"

# DEFAULTS
P = dict(form='a', npu=8, wpu=1.5, lpu=0.35, nrep=2, ccw=8.0, lrb=350.0,
         lxl=4.0, lnl=150.0, nlx=1,
         wnl=1.0, lnll=4.0, nnl=1, nbody='0', nkind='lvt', ktap=0.0, ncc=0, nccw=6.0, lxd=8.0, lnd=300.0,
         wa=0.42, la=0.35, lra=84.0, wb=2.0, lb=0.5, lrbb=220.0, wcc=0.01, cnw='100f', wcx=60.0,
         well='vgp', out='stage.sp')
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    P[key] = value if isinstance(P[key], str) else type(P[key])(value)


def fet(name, d, g, s, b, kind, w, l):
    a, p = 0.29 * w, 2 * (w + 0.29)
    model = "nfet_03v3_nvt" if kind == "nvt" else f"{kind}_01v8_lvt"
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def mim(name, top, bottom, w):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w:g} l={w:g}"


def plate(name, node, w):
    return f"{name} {node} 0 {{0.1*sw_cap_mim_ca*({w:g}+sw_cap_mim_dw*1e6)**2}}"


def composite(prefix, a, b, lx, ln):
    # xhigh next to the output, n-diffusion on the far end
    if ln > 0:
        return [f"X{prefix}x {a} {prefix}m 0 {XHIGH} l={lx:g}",
                f"X{prefix}n {prefix}m {b} 0 sky130_fd_pr__res_generic_nd w=0.42 l={ln:g}"]
    return [f"X{prefix}x {a} {b} 0 {XHIGH} l={lx:g}"]


well = P['well']
w, l = P['wpu'], P['lpu']
# well=gate puts each side's n-well on its own gate for body gm
rwell = 'vgp' if well == 'gate' else well
w1, w2 = ('g1', 'g2') if well == 'gate' else (well, well)
L = ["* PMOS-gm IF stage, 0.6 V",
     ".subckt pstage inp inn outp outn vdd x y yb"]

L.append("* REPLICA")
for k in range(P['nrep']):
    L.append(fet(f"Xr{k}", "x", "vgp", "vdd", rwell, "pfet", w, l))
L.append(mim("Xcx", "x", "0", P['wcx']))

L.append("* BIAS LOOP")
L += [fet("Xa", "y", "x", "0", "0", "nfet", P['wa'], P['la']),
      f"Xra vdd y 0 {XHIGH} l={P['lra']:g}",
      fet("Xb", "vgp", "yb", "0", "0", "nfet", P['wb'], P['lb']),
      f"Xrb vdd vgp 0 {XHIGH} l={P['lrbb']:g}",
      mim("Xcc", "vgp", "yb", P['wcc']),
      plate("Cbcc", "vgp", P['wcc']),
      f"Cnw vgp 0 {P['cnw']}"]

L.append("* COUPLING")
L += [mim("Xc1", "inp", "g1", P['ccw']), mim("Xc2", "inn", "g2", P['ccw']),
      plate("Cb1", "inp", P['ccw']), plate("Cb2", "inn", P['ccw']),
      f"Xg1 g1 vgp 0 {XHIGH} l={P['lrb']:g}", f"Xg2 g2 vgp 0 {XHIGH} l={P['lrb']:g}"]

L.append("* PMOS PAIR")
for k in range(P['npu']):
    L.append(fet(f"Xp1_{k}", "outn", "g1", "vdd", w1, "pfet", w, l))
    L.append(fet(f"Xp2_{k}", "outp", "g2", "vdd", w2, "pfet", w, l))

if P['form'] == 'a':
    L.append("* LOAD TO GROUND")
    for k in range(P['nlx']):
        L += composite(f"lp{k}", "outp", "0", P['lxl'], P['lnl'])
        L += composite(f"ln{k}", "outn", "0", P['lxl'], P['lnl'])
else:
    L.append("* NMOS LOAD, GATES ON THE CENTRE TAP")
    nb = P['nbody']
    if P['ncc']:
        L += [mim("Xcn1", "inp", "h1", P['nccw']), mim("Xcn2", "inn", "h2", P['nccw']),
              plate("Cbn1", "inp", P['nccw']), plate("Cbn2", "inn", P['nccw']),
              f"Xh1 h1 ct 0 {XHIGH} l={P['lrb']:g}", f"Xh2 h2 ct 0 {XHIGH} l={P['lrb']:g}"]
        h1, h2 = "h1", "h2"
    elif P['ktap'] > 0:
        # native gates sit below the drains, on a tap of a divider from the centre tap
        L += [f"Xk1 ct gn 0 {XHIGH} l={400 * (1 - P['ktap']):g}",
              f"Xk2 gn 0 0 {XHIGH} l={400 * P['ktap']:g}"]
        h1 = h2 = "gn"
    else:
        h1 = h2 = "ct"
    kind = "nvt" if P['nkind'] == 'nvt' else "nfet"
    for k in range(P['nnl']):
        L.append(fet(f"Xn1_{k}", "outn", h1, "0", nb, kind, P['wnl'], P['lnll']))
        L.append(fet(f"Xn2_{k}", "outp", h2, "0", nb, kind, P['wnl'], P['lnll']))
    L.append("* DIFFERENTIAL LOAD")
    L += composite("dp", "outp", "ct", P['lxd'], P['lnd'])
    L += composite("dn", "outn", "ct", P['lxd'], P['lnd'])
    if nb != '0':
        L.append(f"Cpw {nb} vdd {{sw_pw_dnw_cj*1e-12*{2*P['nnl']*P['wnl']*P['lnll']+20:g}}}")
L.append(".ends pstage")
open(P['out'], 'w').write("\n".join(L) + "\n")
