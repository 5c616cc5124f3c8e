"""Speed of the channel model and a bank of it"""
import argparse
import os
import platform
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rufmatch.views import model, speed  # noqa: E402
from rufmatch.views.speed import say  # noqa: E402
from rufmatch import shift  # noqa: E402


def tone_line(name, found, rest, seconds, usage):
    operating, transient = seconds
    return (f"{name}: transient {transient:.4g} s CPU over {usage['points']:.0f} time points (its operating point "
            f"and first step {operating:.4g} s; ngspice's rusage trantime, elapsed, {usage['elapsed_s']:.4g} s), "
            f"tone shift {(found['out_late_v'] - rest) * 1e3:.4g} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    start = time.monotonic()
    say(f"machine {platform.node()}, {os.cpu_count()} cores, {len(os.sched_getaffinity(0))} of them usable; "
        "one thread per ngspice run, one run at a time")

    try:
        # read the design and its tone
        design = model.read_design(speed.DESIGN)
        amplitude = shift.tone_amplitude(speed.DESIGN)
        stop = 30 / model.TONE_HZ
        say(f"tone at tt: {amplitude * 1e12:.4g} pA at {model.TONE_HZ:g} Hz for 30 periods, step and largest "
            f"step a hundredth of a period")

        # time the model's tone
        model_found, model_cpu, model_usage = speed.model_tone(amplitude)
        speed.reached(model_found["speed_end_s"], stop)
        say(tone_line("model", model_found, model_found["out_rest_v"], model_cpu, model_usage))

        # extract the channel and time its tone
        netlist = speed.extract()
        header = speed.header()
        say(f"header {header.relative_to(ROOT)}: tt, 27 C, 1.2 V")
        channel_found, channel_cpu, channel_usage = speed.channel_tone(amplitude, netlist, header)
        speed.reached(channel_found["speed_end_s"], stop)
        say(tone_line("extracted channel", channel_found, channel_found["out_start_v"], channel_cpu,
                      channel_usage))
        say(f"ratio of transient CPU, extracted over model: {channel_cpu[1] / model_cpu[1]:.4g}")

        # drive the bank with the consonant
        centres, means, bank_cpu, bank_usage, whole = speed.bank_run(design)
    except (speed.SpeedError, model.ModelError, shift.ShiftError, OSError) as error:
        sys.exit(f"model-speed: {error}")
    for i, (centre, mean) in enumerate(zip(centres, means)):
        say(f"bank channel {i:2d}: centre {centre:7.1f} Hz, rectified mean {mean * 1e3:.4g} mV")
    say(f"bank: transient {bank_cpu[1]:.4g} s CPU over {bank_usage['points']:.0f} time points (its operating point "
        f"and first step {bank_cpu[0]:.4g} s), whole ngspice run {whole:.4g} s CPU")
    say(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
