# the logic mirror replaces the stand-in here, by this one import
from model.logic_stand_in import LoopLogic, Steps, trim_count, trimmed_steps  # noqa: F401
