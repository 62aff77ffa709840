"""cells/balf_sc.spice with each array written as Magic extracts it (one instance a unit) or merged.

    python3 runs/g8_cost/unit_variants.py expanded|merged PATH    (rewrites PATH in place)

expanded: one cap_mim_m3_1 instance a unit, as Magic's extraction of a drawn array gives.
merged: one instance an array with m = N and mf = N, as balf.merge_units writes it.
"""
import re, sys
mode, path = sys.argv[1], sys.argv[2]
out = []
for line in open(path):
    m = re.match(r'^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=4\.3 l=4\.3 m=(\d+) mult=\d+(.*)$', line)
    if m and mode == 'expanded':
        name, a, b, n = m.group(1), m.group(2), m.group(3), int(m.group(4))
        out += [f'{name}_{i} {a} {b} sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3\n' for i in range(n)]
    elif m and mode == 'merged':
        name, a, b, n = m.group(1), m.group(2), m.group(3), int(m.group(4))
        out.append(f'{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m={n} mf={n}\n')
    else:
        out.append(line)
open(path, 'w').writelines(out)
