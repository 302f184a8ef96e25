"""Write the ngspice header of one corner of signoff/avrin.limits.toml, for the unit benches.

The header holds what sign-off gives its own runs: the kit's models for the corner's process, the
temperature, vdd and the corner's parameters. Usage: python3 scripts/corner_header.py CORNER [wire_scale]
"""
import os
import sys
import tomllib

corner_name = sys.argv[1]
wire_scale = sys.argv[2] if len(sys.argv) > 2 else "1"
limits = tomllib.load(open(os.path.join(os.path.dirname(__file__), "..", "signoff", "avrin.limits.toml"), "rb"))
corners = {corner["name"]: corner for corner in limits["corner"]}
if corner_name not in corners:
    sys.exit(f"no corner {corner_name}; there are {', '.join(corners)}")
corner = corners[corner_name]
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
lines = [f"* corner {corner_name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
         f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
         f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param wire_scale={wire_scale}"]
for name, value in corner.get("params", {}).items():
    value = str(value).replace("$wire_scale", "wire_scale")
    lines.append(f".param {name}={{{value}}}" if "wire_scale" in value else f".param {name}={value}")
print("\n".join(lines))
