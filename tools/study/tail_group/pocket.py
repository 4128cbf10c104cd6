import math, re, sys

text = open(sys.argv[1]).read()
op = dict(zip(*[iter(re.search(r'^OP (.*)$', text, re.M).group(1).split())] * 2))
v = {k: float(x) for k, x in op.items()}
body = v['x1.nbp']

# junction plus vertical NPN, 40 nA/um^2 at 0.5 V forward, exp(dV/42.5 mV), every n+ region
regions = [  # n+ region, area um^2, node voltage
    ('NMOS pair sources', 6 * 0.29 * 1.5, v['tail1']),
    ('NMOS pair drains', 6 * 0.29 * 1.5, v['vcm']),
    ('CM pair sources', 2 * 0.29 * 4.0, v['ib1']),
    ('CM pair drain, mirror side', 0.29 * 4.0, v['x1.da']),
    ('CM pair drain, output side', 0.29 * 4.0, v['x1.pb']),
]
total = 0.0
print('| n+ region in the pocket | area um^2 | forward bias V | current nA |')
print('|---|---|---|---|')
for name, area, node in regions:
    forward = body - node
    current = 40e-9 * area * math.exp((forward - 0.5) / 0.0425) if forward > 0 else 0.0
    total += current
    print(f'| {name} | {area:.2f} | {forward:.3f} | {current*1e9:.3f} |')
print(f'\npocket term at ff_hot: {total*1e9:.2f} nA')
