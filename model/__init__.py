# ------------------------------------------------------------------------------------------------
# __init__.py  Sampled loop model of picoskew
# ------------------------------------------------------------------------------------------------


class ModelError(Exception):
    """The model's inputs are missing or garbled, or the model can't give the figure asked for."""
