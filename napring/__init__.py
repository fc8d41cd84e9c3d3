from .measure import (MeasureError, crossings, duty, frequency, period, settle_time,
                      swing_pct, worst)
from .raw import MissingVectorError, RawData, RawFileError, read_raw
from .search import SearchError, SettingResult, TrimResult, neighbours, search_code, search_setting
from .session import Session, SessionError

__all__ = [
    "MeasureError", "crossings", "duty", "frequency", "period", "settle_time", "swing_pct", "worst",
    "MissingVectorError", "RawData", "RawFileError", "read_raw",
    "SearchError", "SettingResult", "TrimResult", "neighbours", "search_code", "search_setting",
    "Session", "SessionError",
]
