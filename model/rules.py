# ------------------------------------------------------------------------------------------------
# rules.py  Sequencer constants, the same values as the logic
# ------------------------------------------------------------------------------------------------

# ---- codes and register formats
C_MAX           = 7
F_MAX           = 63
KF_ONE          = 128      # K^f register: 1 integer and 7 fractional bits
KF_CODE_MAX     = 255
GAIN_ONE        = 256      # g/K^f register: 2 integer and 8 fractional bits
GAIN_CODE_MAX   = 1023
NCS_CODE_MAX    = 127

# ---- step 1, reset
RESET_UPDATES   = 4
KF_DEFAULT_CODE = 64       # 0.5 TDC step per fine code, the middle of the designed 0.4 ... 0.6
GAIN_DEFAULT    = 64       # g/K^f = 0.25: g = 1/8 over the default K^f
NCS_DEFAULT     = 16

# ---- steps 2 and 3: every new code is held this many updates and only the last reading is used
HOLD_UPDATES    = 2

# ---- step 2, coarse search: early is e <= EARLY_MAX, late is every other reading (a zero too)
EARLY_MAX       = -1

# ---- step 3, crossings
CROSS_LIMIT     = 24       # readings a crossing search may take before cal_fail
SECOND_OFFSET   = NCS_DEFAULT  # the second crossing starts this far from F1, one coarse code over

# ---- step 3, slope
PROBE_CODES     = 17       # s ... s + 16 beside the centre crossing
PROBE_HALF      = 8        # s = Fc - 8, limited to 0 ... 63 - 16
LINEAR_LIMIT    = 3        # readings with |e| <= 3 enter the slope; +-4 may be saturated
PROBE_POINTS    = 3        # fewest readings inside the linear range for a slope
KF_WINDOW       = (32, 127)    # K^f codes accepted: 0.25 ... 0.99 TDC step per fine code
NCS_WINDOW      = (8, 40)      # N^cs accepted
# K^f counts the whole line, four segments, so the designed coarse step of 2 t_TDC a segment is
# 8 TDC steps of the line, and N^cs = 8 / K^f where no pair of crossings fits.
COARSE_TDC      = 8

# ---- step 3, arithmetic: shift and add, then a restoring divider with one quotient bit an update
MULTIPLY_UPDATES = 8
QUOTIENT_BITS    = 10

# ---- step 4, tracking
GAIN_SH         = 3        # g = 1/8; GAIN.g = 0 gives 2, g = 1/4
F_LOW           = 8        # F < 8: hand down
F_HIGH          = 55       # F > 55: hand up
LOCK_COUNT      = 16       # updates in a row with |e| <= LOCK_ERROR for lock
LOCK_ERROR      = 1
LOSS_COUNT      = 16       # updates in a row with |e| = LOSS_ERROR for loss of lock
LOSS_ERROR      = 4

# ---- causes of a restart or a failure
CAUSE_LOSS      = 1
CAUSE_RANGE     = 8
CAUSE_KF        = 9
CAUSE_NCS       = 10
CAUSE_NOCROSS   = 11
