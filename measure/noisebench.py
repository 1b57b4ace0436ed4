# ---------------------------------------------------------------------------
# noisebench.py  read noise of the noise bench, split into its parts
# ---------------------------------------------------------------------------
"""Every noise generator of the two .noise runs is assigned to a part by the
block it sits in. Sources ahead of the clamp are weighted by 2(1 - cos 2 pi
f T) over the 10 ms integration, since the read takes their difference from
the release. The clamp's own sample at release, the output follower, the
column load and the sample switch are sampled once and count whole, from
1 Hz."""

import math
import re
import sys

import numpy as np

from measure import bench, noise, wrdata

INTEGRATION = 10e-3
FROM = 1.0

# generators of the column bias that load the column; the rest bias VBN
COLUMN_LOAD = {"xmload"}

SUFFIX = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal|1overf)(#\d+)?$")
FLICKER = re.compile(r"_(flicker|1overf)(#\d+)?$")


# bench source resistors of the idle row's lines
LINES = {"rrst1", "rclmp1", "rsel1"}

# the resistors that pin or hold floating nodes for the operating point
HOLD = {"rhold", "rholds", "rholdn", "rpin", "rpd00", "rpd01"}


def block_of(generator):
    """front, buffer, cancel, out, load, vbn, sample or lines, from the generator's path."""
    if generator in LINES:
        return "lines"
    if generator in HOLD:
        return "hold"
    path = generator.split(".")
    for name, block in (("xfront", "front"), ("xbuffer", "buffer"), ("xcancel", "cancel"), ("xout", "out"), ("xsh", "sample")):
        if name in path:
            return block
    if "xbias" in path:
        return "load" if path[path.index("xbias") + 1] in COLUMN_LOAD else "vbn"
    raise ValueError(f"noise generator {generator} sits in no known block")


def generators(path):
    """{generator: (frequency, total PSD, flicker PSD)} in V^2/Hz, checked against the total."""
    columns = wrdata.read(path, ["frequency", "onoise_spectrum"], repeats=True)
    f = columns["frequency"]
    found = {}
    for name, density in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or SUFFIX.search(name):
            continue
        flicker = sum(columns[other] ** 2 for other in columns if other.startswith(name) and FLICKER.search(other[len(name):]))
        found[name[len("onoise_"):]] = (density ** 2, np.minimum(flicker, density ** 2))
    whole = sum(total for total, _ in found.values())
    if not np.allclose(whole, columns["onoise_spectrum"] ** 2, rtol=0.02, atol=1e-40):
        raise wrdata.WaveformError(f"{path}: the generators do not add up to onoise_spectrum")
    return f, found


def main():
    folder = bench.run_folder()
    given = bench.parameters(folder / "noise.params")
    f_release, release = generators(folder / "release.dat")
    f_front, front = generators(folder / "front.dat")
    f_read, read = generators(folder / "read.dat")
    transfer = wrdata.read(folder / "transfer.dat", ["frequency", "transfer"])

    chain = given["chain_ac"]                                     # OUT per SN
    gain_out = chain * bench.Q / given["c1_ac"]                   # V/e- at OUT
    n3_to_out = chain / given["n3_ac"]                           # OUT per N3

    def spectrum(run, blocks, kind="all"):
        total = 0
        for name, (whole, flicker) in run.items():
            if block_of(name) in blocks:
                total = total + {"all": whole, "white": whole - flicker, "flicker": flicker}[kind]
        return total

    def electrons(f, psd, interval=None, start=None):
        keep = f >= (start or f[0])
        return math.sqrt(noise.integrate(f[keep], psd[keep], interval)) / gain_out

    def charge_electrons(f, current_psd, start=None):
        """Charge that a current noise puts on the floating SN over the
        integration, as far as the buffer and the output follower pass it."""
        if not np.allclose(transfer["frequency"], f, rtol=1e-6):
            raise wrdata.WaveformError("transfer.dat and front.dat cover different frequencies")
        current_psd = current_psd * (transfer["transfer"] / chain) ** 2
        keep = f >= (start or f[0])
        return math.sqrt(noise.charge_variance(f[keep], current_psd[keep], INTEGRATION)) / bench.Q

    def parts(start):
        weighted = dict(interval=INTEGRATION, start=start)
        return {
            "kt_c2_e": math.hypot(
                electrons(f_release, spectrum(release, {"cancel"}) * n3_to_out ** 2),
                electrons(f_read, spectrum(read, {"cancel"}), **weighted)),
            "buffer_thermal_e": electrons(f_read, spectrum(read, {"buffer", "vbn"}, "white"), **weighted),
            "buffer_flicker_e": electrons(f_read, spectrum(read, {"buffer", "vbn"}, "flicker"), **weighted),
            "follower_e": electrons(f_read, spectrum(read, {"out", "load"}), start=FROM),
            "sample_e": electrons(f_read, spectrum(read, {"sample"}), start=FROM),
            "leakage_e": charge_electrons(f_front, spectrum(front, {"front"}), start=start),
            "lines_e": electrons(f_read, spectrum(read, {"lines"}), start=FROM),
        }

    figures = parts(None)
    hold = electrons(f_read, spectrum(read, {"hold"}))
    figures["total_e"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    figures["total_from_1hz_e"] = math.sqrt(sum(value ** 2 for value in parts(FROM).values()))
    figures |= {
        "cg_uv_per_e": gain_out * 1e6,
        "c1_ff": given["c1_ac"] * 1e15,
        "chain": chain,
        "sn_release_v": given["sn_release"],
        "pin_fa": given["pin_fa"],
        "hold_resistor_e": hold,
    }
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
