"""Lvt pfets at the drawn length, widened to hold the swing rule."""

from latvolt import pump


def widen_pfets(factor):
    """An edit that draws every pfet of the clock path factor times wider."""
    def edit(chip_pump):
        for device in chip_pump.devices:
            if device.model in pump.FINAL_PFETS:
                device.w = round(factor * device.w, 3)
                device.nf = pump.fingers(device.w)
        return chip_pump
    return edit


TRIALS = {
    "pfet_lvt_s200": {"attempt": 1, "what": "final pfets lvt at L 0.35 um, 2.0 times the "
                                            "sizing's width", "drivers": {"final_pfet_scale": 2.0}},
    "pfet_lvt_all150": {"attempt": 1, "what": "every pfet of the clock path 1.5 times as wide as "
                                              "drawn (final pfets 1.875 times the sizing's)",
                        "drivers": {}, "edit": widen_pfets(1.5)},
    "pfet_lvt_all200": {"attempt": 1, "what": "every pfet of the clock path twice as wide as "
                                              "drawn (final pfets 2.5 times the sizing's)",
                        "drivers": {}, "edit": widen_pfets(2.0)},
    "pfet_lvt_t25_all200": {"attempt": 2, "what": "pre-drivers tapered by 2.5 and every pfet of "
                                                  "the clock path twice as wide as drawn",
                            "drivers": {"taper": 2.5}, "edit": widen_pfets(2.0)},
}
