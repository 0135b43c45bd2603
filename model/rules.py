# ------------------------------------------------------------------------------------------------
# rules.py  Sequencer constants that the logic must match
# ------------------------------------------------------------------------------------------------
# Every rule of the start-up sequencer that the architecture leaves open is fixed here, once, and
# the RTL sequencer takes the same values.

# ---- codes and register formats
C_MAX           = 7
F_MAX           = 63
KF_ONE          = 128      # K^f register: 1 integer and 7 fractional bits
KF_CODE_MAX     = 255
NCS_CODE_MAX    = 127

# ---- step 1, reset
RESET_UPDATES   = 4

# ---- steps 2 and 3: every new code is held this many updates and only the last reading is used
HOLD_UPDATES    = 2

# ---- step 2, coarse search: early is e <= EARLY_MAX, late is every other reading (a zero too)
EARLY_MAX       = -1

# ---- step 3, gain estimate
GAIN_SH         = 2        # g = 1/4 in steps 3 and 4
KF_DEFAULT_CODE = 64       # 0.5 TDC step per fine code, the middle of the designed 0.4 ... 0.6
PROBE_SPAN      = 6        # the slope is probed at 13 codes, F1 - 6 ... F1 + 6 where it fits
LINEAR_LIMIT    = 3        # readings with |e| <= 3 enter the slope; +-4 may be saturated
PROBE_POINTS    = 5        # fewest readings inside the linear range for a slope
KF_WINDOW       = (32, 127)    # K^f codes accepted: 0.25 ... 0.99 TDC step per fine code
NCS_WINDOW      = (8, 48)      # N^cs accepted: every hand-over lands inside F 8 ... 55
# K^f counts the whole line, four segments, so the designed coarse step of 2 t_TDC a segment is
# 8 TDC steps of the line, and N^cs = 8 / K^f where no pair of crossings fits.
COARSE_TDC      = 8
PAIR_MARGIN     = 4        # a second crossing is sought only this far inside 0 ... 63
TRACK_LIMIT     = 32       # held readings a crossing search may take before cal_fail

# ---- step 4, tracking
F_LOW           = 8        # F < 8: hand down
F_HIGH          = 55       # F > 55: hand up
LOCK_COUNT      = 16       # updates in a row with |e| <= LOCK_ERROR for lock
LOCK_ERROR      = 1
LOSS_COUNT      = 16       # updates in a row with |e| = LOSS_ERROR for loss of lock
LOSS_ERROR      = 4
