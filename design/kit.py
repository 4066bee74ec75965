"""Model header for the kit's corners, as the sign-off runs use them."""

import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=105, res="bcs", cap="bcs"),
}


def header(corner="tt", mismatch=False):
    """SPICE lines that load the models and set temperature and supply for a corner."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    mm = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{mm}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vcom=0.6 vref=0.5",
    ]
    return "\n".join(lines) + "\n"


def diffusion(w_um):
    """Junction geometry for a single-finger device with 0.34 um source and drain extensions."""
    z = 0.34
    area = w_um * z
    perim = 2 * (w_um + z)
    return f"as={area:.4g}p ad={area:.4g}p ps={perim:.4g}u pd={perim:.4g}u"


def fingers(w_um, ng):
    """Junction geometry for an even number of fingers sharing diffusions, as the kit computes it."""
    if ng % 2:
        raise ValueError("use an even finger count")
    wf = w_um / ng
    z1, z2 = 0.34, 0.38
    area_s = wf * (2 * z1 + (ng - 2) / 2 * z2)
    area_d = wf * z2 / 2 * ng
    perim_s = 2 * (wf * (2 + (ng - 2) / 2) + 2 * z1 + (ng - 2) / 2 * z2)
    perim_d = (wf + z2) * ng
    return f"ng={ng} as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u"
