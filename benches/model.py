#!/usr/bin/env python3
"""model, a command bench: the real-number model's nonlinearity and ripple at one corner, from
block runs made here at the same corner.

signoff runs it once per corner (signoff/chopthermo.toml, bench model) with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST (the cells, extracted where drawn) and $SIGNOFF_DIR. It
1. runs the blocks (model/blockruns.py, decks in model/runs/): ptat_ref and bjt_core over -40
   to 125 C in 1 C steps (dVBE table; its largest second difference is printed as dvbe_d2_uv,
   and a sweep that is not smooth fails the bench); the ccia with its real core and the lpf as
   its load at three temperatures (-40, 27, 125 C), inputs straight and swapped (gain and
   intercept tables, interpolated quadratically by the model; second review S4), each run's chop
   average with the lpf's charging taken out by an extrapolation that prints what it took
   (ccia_settle_uv, ccia_settle_ratio; design note 56);
   the lpf's response with its corner passives (three poles, design review R5); the closed
   loop's crossover and feedback factor with the choppers held (GBW);
2. takes the OTA-output ripple at the pseudo-resistor equilibrium by the second review's
   equation (S1), A_SQ = Vos x GBW x T/2 with the 3-sigma offset 0.63 mV, plus the spike shape
   of one chopping period from the ccia run at the corner's temperature: the equilibrium takes
   Rps x Ctot, 1.3 ms at ff_hot and 0.4 s or more elsewhere, so no run of this bench reaches it
   (design review R11); the ripple_eq bench's transistor run at ff_hot, 3.5 ms on the approach to
   the equilibrium from above, is the check of the equation (it prints ota_sq_mvpp, the square
   wave that this bench's a_sq_mvpp bounds);
3. writes the parameters (params.txt) and runs model/chopthermo.sv in Icarus through
   model/tb_model.sv over -40 to 125 C in 5 C steps;
4. prints inl_c (nonlinearity after the two-point trim at -40 and 125 C, scripts/measure.py),
   ripple_uvpp (filter-output peak to peak at the corner's temperature) and the parameters it
   took; writes model_sweep.csv and model_ripple.csv for the datasheet's plots.
It exits non-zero when a run fails or a figure is missing: a bench that cannot be judged prints
no figure.
"""
import math
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import blockruns as br  # noqa: E402
import measure  # noqa: E402

TEMPS = [-40.0, 27.0, 125.0]  # the ccia's table: both ends and the corners' 27 C (design note 42)
KB_Q = 1.380649e-23 / 1.602176634e-19


def fail(msg):
    print("model: " + msg)
    sys.exit(1)


def ideal(T):
    return 10 * KB_Q * (T + 273.15) * math.log(8)


def main():
    header, netlist, folder, corner_temp = br.signoff_env("model")
    try:
        # all nine block runs at once (core, lpf, gbw, six ccia runs): where cores are free, as
        # when the faults phase runs two model benches at a time, the bench is as long as its
        # longest run; each ngspice run keeps one thread
        p, figs = br.block_parameters(folder, header, netlist, TEMPS, corner_temp, workers=9)
        params = os.path.join(folder, "params.txt")
        br.write_params(params, p)
        runs = br.run_model(folder, params, os.path.join(folder, "model_sweep.txt"), corner_temp)
        temps, vout, errors, inl, ripple = br.sweep_figures(runs, corner_temp)
    except (br.BlockRunError, ValueError, OSError) as e:
        fail(str(e))
    with open(os.path.join(folder, "model_sweep.csv"), "w") as f:
        f.write("temp_c,vout_mv,ideal_mv,error_c\n")
        for T, v, e in zip(temps, vout, errors):
            f.write("%g,%.6f,%.6f,%.6f\n" % (T, v * 1e3, ideal(T) * 1e3, e))
    t, v = runs[corner_temp]
    avg = measure.chop_average(t, v, br.TPER, periods=2)
    with open(os.path.join(folder, "model_ripple.csv"), "w") as f:
        f.write("time_us,vout_uv\n")
        for ti, vi in zip(t, v):
            if ti >= t[-1] - 2 * br.TPER:
                f.write("%.3f,%.4f\n" % ((ti - (t[-1] - 2 * br.TPER)) * 1e6, (vi - avg) * 1e6))
    k = temps.index(corner_temp)
    print("inl_c = %.6g" % inl)
    print("retried_runs = %d" % len(br.RETRIED))
    print("ripple_uvpp = %.6g" % (ripple * 1e6))
    print("vout_mv = %.6g" % (vout[k] * 1e3))
    print("error_pct = %.6g" % (100 * (vout[k] / ideal(corner_temp) - 1)))
    for name in ("dvbe_d2_uv", "dvbe_mv", "gain", "voff_mv", "ccia_settle_uv", "ccia_settle_ratio",
                 "gbw_khz", "fc_khz", "beta", "vos_mv", "a_sq_mvpp", "spike_mvpp", "p1_hz",
                 "p2_hz", "p3_hz", "rout_kohm"):
        print("%s = %.6g" % (name, figs[name]))


if __name__ == "__main__":
    main()
