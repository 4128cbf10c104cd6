import os, re, sys

work = sys.argv[1]
table = sys.argv[2] if len(sys.argv) > 2 else 'nodes'
SCALE = {'tt': 1.0, 'ss': 0.7237, 'ff': 1.2403, 'sf': 1.0, 'fs': 1.0}
IUNIT = float(os.environ.get('IUNIT', '0.76e-6'))
NTAIL = int(os.environ.get('NTAIL', '20'))
corners = os.environ.get('CORNERS', 'tt ss ff').split()
ops = {}
for c in corners:
    line = re.search(r'^OP (.*)$', open(f'{work}/ac_{c}/log').read(), re.M).group(1).split()
    ops[c] = {k: float(v) for k, v in zip(line[::2], line[1::2])}


def row(label, values):
    print(f'| {label} | ' + ' | '.join(values) + ' |')


# INTERFACE
if table == 'interface':
    first = corners[0]
    o = ops[first]
    # VSS is tied to ground in the bench, so its current is taken as the supply current less TAIL and IB.
    # The inputs and outputs carry no DC.
    into = {'in': o['iin'], 'vdd': o['istage'], 'vss': o['itail'] + o['ib'] - o['istage'],
            'tail': -o['itail'], 'ib': -o['ib']}
    print(f'| port | DC current into the port at {first} uA | ' + ' | '.join(f'{c} V' for c in corners) + ' |')
    print('|---|---|' + '---|' * len(corners))
    for label, current, node in [('INP, INN', 'in', 'inp'), ('OUTP, OUTN (common mode)', None, 'vcm'),
                                 ('VDD', 'vdd', 'vdd1'), ('VSS', 'vss', None), ('TAIL', 'tail', 'tail1'),
                                 ('IB', 'ib', 'ib1')]:
        amount = '-' if current is None else f'{round(into[current] * 1e6, 3) + 0.0:.3f}'
        row(label, [amount] + [f'{ops[c][node]:.3f}' if node else '0' for c in corners])
    sys.exit()

# BIAS NODES
names = [('tail1', 'TAIL, NMOS pair sources'), ('ib1', 'IB, CM pair sources'), ('nb1', 'reference diode nb'),
         ('x1.ct', 'ct, centre tap and PMOS n-wells'), ('vcm', 'output common mode'), ('x1.pb', 'pb, PMOS gate bias'),
         ('x1.da', 'da, mirror gate and mirror n-wells'), ('x1.cs', 'cs, CM sense'), ('x1.cr', 'cr, CM target'),
         ('x1.nbp', 'nbp, pocket (NMOS pair and CM pair bodies)'), ('x1.gn1', 'gn, NMOS gate bias')]
print('| node | ' + ' | '.join(corners) + ' |')
print('|---|' + '---|' * len(corners))
for key, label in names:
    row(label, [f"{ops[c][key]:.3f}" for c in corners])
row('pocket forward bias over TAIL / over IB',
    [f"{ops[c]['x1.nbp']-ops[c]['tail1']:.3f} / {ops[c]['x1.nbp']-ops[c]['ib1']:.3f}" for c in corners])

# BRANCH ERRORS
print()
print('| branch output | ' + ' | '.join(f'{c} uA (error %, drain V)' for c in corners) + ' |')
print('|---|' + '---|' * len(corners))
for key, label, units, node in [('itail', f'tail group, {NTAIL} units', NTAIL, 'tail1'), ('ib', 'B1, one unit', 1, 'ib1'),
                                ('ispare', 'B2 to B4, three units', 3, 'ib1')]:
    cells = []
    for c in corners:
        ideal = units * IUNIT * SCALE[c] * 1e6
        got = ops[c][key] * 1e6
        cells.append(f"{got:.3f} ({100*(got/ideal-1):+.1f}, {ops[c][node]:.3f})")
    row(label, cells)
