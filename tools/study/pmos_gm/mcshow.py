import re, sys, statistics as st

work, corners = sys.argv[1], sys.argv[2:]
scale = {'tt': 1.0, 'ss': 0.7237, 'ff': 1.2403}


def rows(text, tag):
    return [dict(zip(l.split()[1::2], map(float, l.split()[2::2])))
            for l in re.findall(rf'^{tag} .*$', text, re.M)]


for c in corners:
    t = open(f'{work}/mc_{c}.log').read()
    op, ac = rows(t, 'MCOP'), rows(t, 'MCAC')
    gain = [a['gain_db'] for a in ac]
    bw = [a['bw_hz'] / 1e6 for a in ac]
    cur = [o['istage'] * 1e6 for o in op]
    ref = [2.8 / 1.6044 * scale[c] + 4 * o['ibr'] * 1e6 for o in op]
    tot = [i + r for i, r in zip(cur, ref)]
    vin = [o['vod'] * 1e3 / 10 ** (g / 20) for o, g in zip(op, gain)]
    print(f"{c} ({len(gain)}): gain {st.mean(gain):.2f} / {st.mean(gain)-3*st.stdev(gain):.2f} dB | "
          f"bw {st.mean(bw):.1f} / {st.mean(bw)-3*st.stdev(bw):.1f} MHz | stage {st.mean(cur):.2f} uA "
          f"sigma {100*st.stdev(cur)/st.mean(cur):.1f} % | total mean+3s {st.mean(tot)+3*st.stdev(tot):.2f} uA | "
          f"input offset 3s {3*st.pstdev(vin):.1f} mV")
