import numpy as np


def write(path, vectors, binary=True, title="test", plotname="Transient Analysis"):
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    points = columns[0].size
    head = [f"Title: {title}", "Date: Sat Dec 19 00:00:00  2026", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack(columns)
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(head) + "\nBinary:\n").encode())
            stream.write(table.astype("<f8").tobytes())
        else:
            stream.write(("\n".join(head) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                stream.write((f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n").encode())


# the core bench's codes: (7,7) to 48.5 ns, then (7,0), (0,7) and (0,0) for 12 ns each
CORE_STOP = 84.5e-9


def core_codes(t):
    i_full = t < 60.5e-9
    q_full = (t < 48.5e-9) | ((t >= 60.5e-9) & (t < 72.5e-9))
    return i_full, q_full


def core_lines(t, vdd):
    i_full, q_full = core_codes(t)
    lines = {f"v(ti{j})": np.where(i_full, vdd, 0.0) for j in range(7)}
    return lines | {f"v(tq{j})": np.where(q_full, vdd, 0.0) for j in range(7)}
