import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402


# each level to the end of its interval
def step_points(edges, levels, scale=1.0):
    times = []
    values = []
    for level, start, end in zip(levels, edges[:-1], edges[1:]):
        times += [start, end]
        values += [level * scale, level * scale]
    return times, values


def plot_staircase(model, path):
    waveform = model.recycling
    figure, axes = plt.subplots(figsize=(8, 4))
    for name, levels in (("OUTP", waveform.outp), ("OUTN", waveform.outn)):
        times, values = step_points(waveform.edges, levels, model.vdd)
        axes.plot([time * 1e9 for time in times], values, label=name)
    axes.set_xlabel("time from the start of plateau + (ns)")
    axes.set_ylabel("output voltage (V)")
    axes.set_title(f"Ideal staircase, Vflip/VDD = {model.balance.vflip_ratio:.4f} at VDD = {model.vdd:g} V")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
