import sys
import numpy as np

out = sys.argv[1]


def gate_for(data, column, target):
    current = np.abs(data[:, column])
    hit = np.argmax(current >= target)
    return data[hit, 0] if current[hit] >= target else float('nan')


print("| corner | tail W 20 L 1, 8 uA at VSD 0.1 V: gate, well at VDD | gate, well on gate | "
      "pair W 18 L 0.35 from 0.5 V, 4 uA at VSD 0.2 V: gate, well on gate | gate, well on source |")
print("|---|---|---|---|---|")
for corner in ('ss_hh', 'ff_ll'):
    tail = np.loadtxt(f'{out}/{corner}_tail.dat')
    pair = np.loadtxt(f'{out}/{corner}_pair.dat')
    print(f"| {corner} | {gate_for(tail, 1, 8e-6):.3f} | {gate_for(tail, 3, 8e-6):.3f} | "
          f"{gate_for(pair, 1, 4e-6):.3f} | {gate_for(pair, 3, 4e-6):.3f} |")
