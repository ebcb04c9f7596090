import os
import subprocess

from ledrail import LedrailError, rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LedrailError(f"{', '.join(missing)} not set; run the model through signoff")
    return {name: os.environ[name] for name in names}


def spiceinit():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LedrailError(f"cannot read the kit's {path}: {error.strerror}") from None


def simulate(env, name, title, params, body, raw):
    """One ngspice run in its own folder under the bench's run folder; returns its waveform."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    settings = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                     f".param {settings}\n.include {body}\n.end\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    if status != 0:
        raise LedrailError(f"{name}: ngspice exited with {status}, see {folder}/run.log")
    return rawfile.read(os.path.join(folder, raw))
