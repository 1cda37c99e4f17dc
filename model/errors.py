"""Model errors"""


class ModelError(ValueError):
    pass
