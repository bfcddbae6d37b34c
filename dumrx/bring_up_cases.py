"""Logic bring-up on the model"""

import cocotb
import numpy as np

from dumrx import harness
from dumrx.harness import Harness, case

# register map of the logic
SKEW = 2
STATUS = 5
TRIM_ERROR = 8

BRING_UP_LIMIT = 40000


@cocotb.test()
@case("bring_up")
async def bring_up(dut):
    settings = harness.settings()["settings"]
    supply = None
    if settings.get("supply"):
        with np.load(settings["supply"]) as stored:
            supply = stored["time"], stored["volts"]
    bench = Harness(dut, harness.parameters(), seed=int(settings["seed"]), supply=supply)
    await bench.start()
    taken = await bench.bring_up(BRING_UP_LIMIT)

    # track on, then take the codes of the last word
    words = int(settings["tracking_words"])
    await bench.run(words)
    code_mean, trims, error_code = bench.code_mean, bench.trims, bench.error_code
    code_i = bench.trace.column("code_i", -words).tolist()
    code_q = bench.trace.column("code_q", -words).tolist()

    # registers that the status port does not carry
    skew = await bench.read(SKEW) & 0x3F
    error_trim = await bench.read(TRIM_ERROR) & 0xFF
    cal_timeout = (await bench.read(STATUS) >> 6) & 0x1F
    figures = {"code_mean": code_mean, "trims": trims, "error_code": error_code, "error_trim": error_trim,
               "skew": skew, "cal_timeout": cal_timeout, "code_i": code_i, "code_q": code_q,
               "words_to_tracking": taken}
    note = (f"tracking after {taken} words, code_mean {code_mean}, trims {trims}, error code {error_code}, "
            f"skew {skew}")
    return True, figures, note
