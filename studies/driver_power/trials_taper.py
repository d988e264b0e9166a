"""Taper and stage-count trials of the phase chains."""

# Each trial keeps the final stage as drawn and changes only the pre-drivers.
# A stage count set here applies to both chips, so a trial with stages given
# draws the same count on tag_2ua and tag_1ua.
TRIALS = {
    "taper_t2": {"attempt": 2, "what": "pre-drivers tapered by 2, count from the 2 um rule",
                 "drivers": {"taper": 2.0}},
    "taper_t25": {"attempt": 2, "what": "pre-drivers tapered by 2.5, count from the 2 um rule",
                  "drivers": {"taper": 2.5}},
    "taper_t4": {"attempt": 2, "what": "pre-drivers tapered by 4, count from the 2 um rule",
                 "drivers": {"taper": 4.0}},
    "taper_t6": {"attempt": 2, "what": "pre-drivers tapered by 6, count from the 2 um rule",
                 "drivers": {"taper": 6.0}},
    "taper_t3_s6": {"attempt": 2, "what": "pre-drivers tapered by 3, six inverters a chain",
                    "drivers": {"taper": 3.0, "stages": 6}},
    "taper_t10_s3": {"attempt": 2, "what": "pre-drivers tapered by 10, three inverters a chain",
                     "drivers": {"taper": 10.0, "stages": 3}},
}
