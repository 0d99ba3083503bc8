# =============================================================================
# coldstart.py    One cold start for the model bench
# =============================================================================
import os

import cocotb

from scenarios import Record, cold_start


@cocotb.test()
async def cold_start_call(dut):
    from sspll.model import load_params
    params = load_params(os.environ["LOGIC_PARAMS"])
    n_div = int(os.environ["LOGIC_N"])
    record = Record(f"cold_start_n{n_div}")
    try:
        await cold_start(dut, record, params, n_div)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()
