"""DEVIS logic register map"""

# Sequencer states, as read in STATUS.state
STATES = {
    "IDLE": 0,
    "SETTLE": 1,
    "WAIT_IDLE": 2,
    "CALIBRATE": 3,
    "WAIT_DATA": 4,
    "ADAPT": 5,
    "ALIGN": 6,
    "CENTRE": 7,
    "CHECK": 8,
    "RUN": 9,
    "TRAIN_ERROR": 10,
}

# name -> address, access and fields {field: (lowest bit, width)}
REGISTERS = {
    "CONTROL": {"address": 0x00, "access": "rw", "fields": {
        "start": (0, 1), "hold_proportional": (1, 1), "hold_dlev": (2, 1), "cal_bypass": (3, 1),
        "centre_bypass": (4, 1), "align_manual": (5, 1), "prbs_clear": (6, 1), "prbs_resync": (7, 1)}},
    "STATUS": {"address": 0x01, "access": "r", "fields": {
        "state": (0, 4), "locked": (4, 1), "train_done": (5, 1), "train_error": (6, 1), "prbs_synced": (7, 1),
        "far_end_idle": (8, 1), "centre_converged": (9, 1), "cal_busy": (10, 1), "centre_busy": (11, 1),
        "scan_busy": (12, 1)}},
    "FAILED_STATE": {"address": 0x02, "access": "r", "fields": {"state": (0, 4)}},
    "ALIGNMENT": {"address": 0x03, "access": "rw", "fields": {"order": (0, 1), "odd_delay": (1, 1), "slip": (2, 4)}},
    "TRIM_D0": {"address": 0x04, "access": "rw", "fields": {"code": (0, 8)}},
    "TRIM_E0": {"address": 0x05, "access": "rw", "fields": {"code": (0, 8)}},
    "TRIM_D1": {"address": 0x06, "access": "rw", "fields": {"code": (0, 8)}},
    "TRIM_E1": {"address": 0x07, "access": "rw", "fields": {"code": (0, 8)}},
    "CAL_FLAGS": {"address": 0x08, "access": "r", "fields": {
        "stuck_d0": (0, 1), "stuck_e0": (1, 1), "stuck_d1": (2, 1), "stuck_e1": (3, 1),
        "not_quiet_d0": (4, 1), "not_quiet_e0": (5, 1), "not_quiet_d1": (6, 1), "not_quiet_e1": (7, 1)}},
    "DLEV": {"address": 0x09, "access": "rw", "fields": {"accumulator": (0, 10), "code": (3, 7)}},
    "PI_CODE": {"address": 0x0A, "access": "r", "fields": {"code": (0, 7)}},
    "INTEGRAL": {"address": 0x0B, "access": "r", "fields": {"rate": (0, 16)}},
    "BIAS": {"address": 0x0C, "access": "rw", "fields": {"bias": (0, 8)}},
    "PRBS_ERRORS": {"address": 0x0D, "access": "r", "fields": {"count": (0, 16)}},
    "PRBS_BITS_LOW": {"address": 0x0E, "access": "r", "fields": {"count": (0, 16)}},
    "PRBS_BITS_HIGH": {"address": 0x0F, "access": "r", "fields": {"count": (0, 16)}},
    "SCAN_PHASE": {"address": 0x10, "access": "rw", "fields": {"offset": (0, 8)}},
    "SCAN_THRESHOLD": {"address": 0x11, "access": "rw", "fields": {"code": (0, 8)}},
    "SCAN_CONTROL": {"address": 0x12, "access": "rw", "fields": {
        "start": (0, 1), "select": (1, 1), "done": (8, 1), "busy": (9, 1)}},
    "SCAN_DWELL": {"address": 0x13, "access": "rw", "fields": {"cycles": (0, 16)}},
    "SCAN_COUNT": {"address": 0x14, "access": "r", "fields": {"count": (0, 16)}},
    "EDGES_EVEN": {"address": 0x15, "access": "r", "fields": {"early": (0, 8), "late": (8, 8)}},
    "EDGES_ODD": {"address": 0x16, "access": "r", "fields": {"early": (0, 8), "late": (8, 8)}},
}

ADDRESSES = {name: entry["address"] for name, entry in REGISTERS.items()}
STATUS_FIELDS = REGISTERS["STATUS"]["fields"]

# Masks of the CONTROL bits
CONTROL_BITS = {name: 1 << low for name, (low, _) in REGISTERS["CONTROL"]["fields"].items()}

# Bit positions in CAL_FLAGS
CAL_FLAG_BITS = {name: low for name, (low, _) in REGISTERS["CAL_FLAGS"]["fields"].items()}

# SCAN_CONTROL: the start mask and the positions of the other bits
SCAN_BITS = {"start": 1, "select_shift": 1, "done_shift": 8, "busy_shift": 9}
