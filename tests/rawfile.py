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
