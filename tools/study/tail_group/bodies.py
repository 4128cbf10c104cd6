import re, subprocess, sys

run = sys.argv[1]
DEVICES = {'xn1_0': 'nfet', 'xca_0': 'nfet', 'xcb_0': 'nfet', 'xp1_0': 'pfet', 'xmd_0': 'pfet', 'xmo_0': 'pfet'}
print('| corner | device | drain current nA | source junction nA | drain junction nA |')
print('|---|---|---|---|---|')
for corner in sys.argv[2:]:
    # operating point of the corner deck again, with one unit of each device group probed
    text = open(f'{run}/ac_{corner}/tb.sp').read()
    lines = []
    for name, kind in DEVICES.items():
        model = f'@m.x1.{name}.msky130_fd_pr__{kind}_01v8_lvt'
        lines.append(f'echo "DEV {name} $&{model}[id] $&{model}[ibs] $&{model}[ibd]"')
    deck = text[:text.index('.control')] + '.control\nset num_threads=1\nop\n' + '\n'.join(lines) + '\n.endc\n.end\n'
    open(f'{run}/ac_{corner}/body.sp', 'w').write(deck)
    out = subprocess.run(['ngspice', '-b', 'body.sp'], cwd=f'{run}/ac_{corner}', capture_output=True, text=True).stdout
    for name, d, s, b in re.findall(r'^DEV (\S+) (\S+) (\S+) (\S+)$', out, re.M):
        print(f'| {corner} | {name} | {float(d)*1e9:.1f} | {float(s)*1e9:.3f} | {float(b)*1e9:.3f} |')
