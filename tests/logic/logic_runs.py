"""cocotb test behind simq.logic_sim: one cold start or trim search a job entry."""

import traceback

import cocotb

import logic_plant


@cocotb.test()
async def runs(dut):
    job = logic_plant.job()
    model = logic_plant.model(job["model"])
    plant = logic_plant.Plant(dut)
    results = []
    try:
        fit = model.load_fit(job["fit"])
        for entry in job["runs"]:
            settings = entry.get("settings", {})
            if entry["kind"] == "cold_start":
                result = await plant.cold_start(model.Loop, fit, entry["fin"], entry["loop"],
                                                timeout_us=entry["timeout_us"], **settings)
            else:
                result = await plant.cold_start(model.Loop, fit, entry["fin"], entry["loop"],
                                                timeout_us=entry["timeout_us"], flags=("force_band",),
                                                until="trim_done", band=entry["band"],
                                                hold_while_preset=True, **settings)
            result["fin"] = entry["fin"]
            results.append(result)
    except Exception:  # noqa: BLE001
        logic_plant.write_result({"results": results, "crash": traceback.format_exc()})
        raise
    logic_plant.write_result({"results": results})
