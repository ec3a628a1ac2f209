import numpy as np


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    complex_data = any(np.iscomplexobj(vectors[name]) for name in names)
    kind = complex if complex_data else float
    table = np.column_stack([np.asarray(vectors[name], dtype=kind) for name in names])
    plot, flags = ("AC Analysis", "complex") if complex_data else ("Transient Analysis", "real")
    header = ["Title: test waveforms", "Date: none", f"Plotname: {plot}", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        if name in ("time", "frequency"):
            unit = name
        else:
            unit = "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{unit}")

    def text(value):
        if complex_data:
            return f"{value.real:.16e},{value.imag:.16e}"
        return f"{value:.16e}"

    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            if complex_data:
                table = np.stack([table.real, table.imag], axis=-1)
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row in table:
                for index, value in enumerate(row):
                    prefix = " 0" if index == 0 else ""
                    handle.write(f"{prefix}\t{text(value)}\n".encode())
