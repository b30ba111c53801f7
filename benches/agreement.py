#!/usr/bin/env python3
"""agreement, a command bench: the real-number model against the extracted transistors, on the
chop-averaged output at typical (design review R8).

signoff runs it at tt (the agreement row's corner) with $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the
cells, extracted where drawn) and $SIGNOFF_DIR. Side by side, on a few threads:
- the transistors: the channel bench's deck (benches/channel.sp: the analog channel driven by
  chop_seq inside ngspice, its RTL in Icarus with the kit's buffers at its outputs (design note
  64), from a 10 us supply ramp, averaged over the four whole chopping periods after ready);
- the model from its own block runs at this corner and temperature (model/blockruns.py: the core's
  dVBE, the ccia with its real core straight and swapped, the lpf's poles), then
  model/chopthermo.sv in Icarus, averaged over whole periods after it has settled.
The pseudo-resistor equilibrium run of the model bench is not part of it. It prints diff_mv =
model - transistors, and both outputs; it exits non-zero when a run fails or a figure is missing.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import blockruns as br  # noqa: E402


def fail(msg):
    print("agreement: " + msg)
    sys.exit(1)


def main():
    header, netlist, folder, temp = br.signoff_env("agreement")
    try:
        jobs = {"channel": lambda: br.run_deck("benches/channel.sp", folder, "channel", header,
                                                netlist),
                "blocks": lambda: br.block_parameters(folder, header, netlist, [temp], temp,
                                                      with_gbw=False, workers=2)}
        res = br.parallel(jobs, workers=2)
        chan, _ = res["channel"]
        if "vout_mv" not in chan:
            raise br.BlockRunError("the channel run printed no vout_mv")
        p, figs = res["blocks"]
        params = os.path.join(folder, "params.txt")
        br.write_params(params, p)
        runs = br.run_model(folder, params, os.path.join(folder, "model_sweep.txt"),
                            temp, t_lo=temp, t_hi=temp, t_step=1.0)
        temps, vout, _, _, _ = br.sweep_figures(runs, temp, trim=False)
    except (br.BlockRunError, ValueError, OSError) as e:
        fail(str(e))
    model_mv = vout[0] * 1e3
    print("model_mv = %.6f" % model_mv)
    print("transistor_mv = %.6f" % chan["vout_mv"])
    print("diff_mv = %.6f" % (model_mv - chan["vout_mv"]))
    print("gain = %.6g" % figs["gain"])
    print("voff_mv = %.6g" % figs["voff_mv"])
    print("dvbe_mv = %.6g" % figs["dvbe_mv"])
    print("ccia_settle_uv = %.6g" % figs["ccia_settle_uv"])
    print("ccia_settle_ratio = %.6g" % figs["ccia_settle_ratio"])


if __name__ == "__main__":
    main()
