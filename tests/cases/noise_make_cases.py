"""Writes the noise budget's test folders (tests/cases/noise_*; generated, committed with this generator).

Synthetic inputs of known content for tests/test_noise.tcl, not measurements:
  noise_params/               a parameter folder: one band, linear 3.6 .. 4.2 GHz over 0.15 .. 0.55 V, pump flat 100 uA
  noise_folder/               a noise folder: ring white 7.9e4 rad^2/s^2/Hz at 8 bias points (L = -90 dBc/Hz at 1 MHz)
                              with flicker to a 100 kHz corner, pump 1e-23 A^2/Hz, vbn 80 nV/sqrt(Hz)
  noise_folder_ring4/         the same with every ring spectrum twice in amplitude (four times the power)
  noise_folder_below_bound/   the ring 20 dB lower: below the ring bound 7.33 kT/P at 1.5 mW
  noise_folder_missing/       no pump.txt
  noise_folder_garbled/       a pump.txt with a row that is not a number
Run: python3 tests/cases/noise_make_cases.py
"""
import os
import shutil

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
f = np.logspace(3, 10, 71)


def spectrum(path, amp, corner=0.0):
    with open(path, "w") as fh:
        fh.write(" frequency onoise_spectrum\n")
        for x in f:
            fh.write(f" {x:.10e} {amp * np.sqrt(1 + corner / x):.10e}\n")


def folder(name, ring_amp, pump=True, garbled=False):
    d = os.path.join(here, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for m in range(8):
        spectrum(os.path.join(d, f"ring_pt{m:02d}.txt"), ring_amp, 1e5)
    if pump:
        spectrum(os.path.join(d, "pump.txt"), np.sqrt(1e-23))
        if garbled:
            with open(os.path.join(d, "pump.txt"), "a") as fh:
                fh.write(" 2.0e10 nan\n")
    spectrum(os.path.join(d, "bias_vbn.txt"), 80e-9)
    with open(os.path.join(d, "meta.txt"), "w") as fh:
        fh.write("# synthetic noise folder for tests/test_noise.tcl (tests/cases/noise_make_cases.py)\n"
                 "temp_c = 25\nf0_hz = 4.0e9\nband = 11\nvctrl = 0.4\nvbn = 0.447\nc_node_f = 1.2e-13\n"
                 "ref_edge_s = 1e-13\ndiv_edge_s = 1.7e-13\np_ring_w = 1.5e-3\nkvbn_hz_per_v = 1e9\nv_swing = 0.28\n")


p = os.path.join(here, "noise_params")
shutil.rmtree(p, ignore_errors=True)
os.makedirs(p)
with open(os.path.join(p, "blocks.txt"), "w") as fh:
    fh.write("# synthetic parameter folder for tests/test_noise.tcl (tests/cases/noise_make_cases.py)\n"
             "corner = tt\nvdd = 0.7\nvmid = 0.35\nv_lo = 0.15\nv_hi = 0.55\nt_pfd_rst = 4e-11\n"
             "r1 = 4000\nc1 = 6.2e-11\nc2 = 1.2e-12\nr3 = 4800\nc3 = 2e-13\npushing_pct = 0.1\npush_band = 11\n")
with open(os.path.join(p, "osc_curves.csv"), "w") as fh:
    fh.write("band,vctrl,f_hz,cvar_f\n")
    for v in np.linspace(0.15, 0.55, 9):
        fh.write(f"11,{v:.4f},{3.6e9 + (v - 0.15) * 1.5e9:.6e},1.0e-13\n")
with open(os.path.join(p, "pump_dc.csv"), "w") as fh:
    fh.write("vout,i_up,i_dn\n")
    for v in np.linspace(0.15, 0.55, 5):
        fh.write(f"{v:.3f},1.0e-04,1.0e-04\n")
amp = np.sqrt(7.9e4)
folder("noise_folder", amp)
folder("noise_folder_ring4", 2 * amp)
folder("noise_folder_below_bound", amp / 10)
folder("noise_folder_missing", amp, pump=False)
folder("noise_folder_garbled", amp, garbled=True)
