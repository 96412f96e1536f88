# Band switch bench reading

import sys

import numpy as np


def main():
    folder = sys.argv[1]
    set_time = float(sys.argv[2]) if len(sys.argv) > 2 else 30e-9
    print(f"bank_switch: reading {folder}/bank_switch_wave.txt", flush=True)
    data = np.loadtxt(f"{folder}/bank_switch_wave.txt")
    time = data[:, 0]
    columns = data[:, 1::2]
    names = ["ip", "in"] + [f"{node}{bit}" for bit in range(5) for node in ("sp", "sn", "g")] + ["r4", "supply"]
    wave = {name: columns[:, index] for index, name in enumerate(names)}

    # Find the rising zero crossings of the tank voltage
    tank = wave["ip"] - wave["in"]
    rising = np.where((tank[:-1] < 0) & (tank[1:] >= 0))[0]
    crossings = time[rising] - tank[rising] * (time[rising + 1] - time[rising]) / (tank[rising + 1] - tank[rising])

    # Average the frequency over ten cycles, stamped at each window's end
    end = time[-1]
    frequency = 10 / (crossings[10:] - crossings[:-10])
    stamp = crossings[10:]
    final = np.mean(frequency[stamp > end - 10e-9])
    before = np.mean(frequency[(stamp > set_time - 10e-9) & (stamp < set_time)])
    off = np.where((stamp > set_time) & (np.abs(frequency - final) > 1e6))[0]
    release = stamp[off[-1]] - set_time if len(off) else 0.0
    print(f"f_band15_ghz = {before / 1e9:.4f}")
    print(f"f_band31_ghz = {final / 1e9:.4f}")
    print(f"release_ns = {release * 1e9:.1f}")
    for delay in (5, 10, 20, 40):
        later = stamp > set_time + delay * 1e-9
        print(f"offset_{delay}ns_mhz = {(frequency[later][0] - final) / 1e6:+.2f}")

    # Judge each open switch over the last 15 ns
    window = time > end - 15e-9
    largest = 0.0
    for bit in range(5):
        plus, minus, gate = (wave[f"{node}{bit}"][window] for node in ("sp", "sn", "g"))
        drain_gate = max(np.max(np.abs(plus - gate)), np.max(np.abs(minus - gate)))
        drain_source = np.max(np.abs(plus - minus))
        largest = max(largest, drain_gate, drain_source)
        print(f"bit {bit}: drain_gate_v = {drain_gate:.3f} drain_source_v = {drain_source:.3f} "
              f"node_min_v = {min(plus.min(), minus.min()):.3f} node_mean_v = {np.mean(plus):.3f}")
    print(f"vmax_switch_v = {largest:.3f}")
    print(f"qvco_current_ma = {abs(np.mean(wave['supply'][window])) * 1e3:.3f}")


if __name__ == "__main__":
    main()
