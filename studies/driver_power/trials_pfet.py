"""Final pfets of the phase drivers against the hot leakage."""

LVT, STANDARD, HIGH = "pfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"


def trial(what, scale, pfet=LVT, length=0.35, stack=1):
    drivers = {"final_pfet_scale": scale}
    if pfet != LVT:
        drivers["final_pfet"] = pfet
    if length != 0.35:
        drivers["final_pfet_l_um"] = length
    if stack != 1:
        drivers["final_pfet_stack"] = stack
    return {"attempt": 1, "what": what, "drivers": drivers}


# Scales of 1.25 keep the drawn width. The others match the drawn pfet's
# on-resistance at sf -20 C, the corner where the lvt pfet is weakest, from a
# device probe at 30 mV across the pfet and 0.6 V on its gate: per um of width
# L 0.5 is 4.76 times and L 0.8 11.6 times as resistive as L 0.35, and a stack
# of two at L 0.35 2.1 times.
TRIALS = {
    "pfet_l050_s125": trial("final pfets lvt at L 0.5 um, as wide as drawn (1.25 times)", 1.25,
                            length=0.5),
    "pfet_l050_s300": trial("final pfets lvt at L 0.5 um, 3.0 times the sizing's width", 3.0,
                            length=0.5),
    "pfet_l050_s600": trial("final pfets lvt at L 0.5 um, 6.0 times the sizing's width", 6.0,
                            length=0.5),
    "pfet_l080_s125": trial("final pfets lvt at L 0.8 um, as wide as drawn (1.25 times)", 1.25,
                            length=0.8),
    "pfet_l080_s1450": trial("final pfets lvt at L 0.8 um, 14.5 times the sizing's width", 14.5,
                             length=0.8),
    "pfet_stack_s125": trial("final pfets two lvt in series, each as wide as drawn (1.25 times)",
                             1.25, stack=2),
    "pfet_stack_s190": trial("final pfets two lvt in series, each 1.9 times the sizing's width",
                             1.9, stack=2),
    "pfet_stack_s260": trial("final pfets two lvt in series, each 2.6 times the sizing's width",
                             2.6, stack=2),
    "pfet_std_s125": trial("final pfets pfet_01v8 at L 0.35 um, as wide as drawn (1.25 times)",
                           1.25, pfet=STANDARD),
    "pfet_std_s1000": trial("final pfets pfet_01v8 at L 0.35 um, 10 times the sizing's width",
                            10.0, pfet=STANDARD),
    "pfet_hvt_s125": trial("final pfets pfet_01v8_hvt at L 0.35 um, as wide as drawn (1.25 times)",
                           1.25, pfet=HIGH),
    "pfet_hvt_s1000": trial("final pfets pfet_01v8_hvt at L 0.35 um, 10 times the sizing's width",
                            10.0, pfet=HIGH),
}
