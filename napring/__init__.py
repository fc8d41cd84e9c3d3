from .measure import (MeasureError, crossings, duty, frequency, period, settle_time,
                      swing_pct, worst)
from .raw import MissingVectorError, RawData, RawFileError, read_raw
from .search import SearchError, TrimResult, search_code
from .session import Session, SessionError

__all__ = [
    "MeasureError", "crossings", "duty", "frequency", "period", "settle_time", "swing_pct", "worst",
    "MissingVectorError", "RawData", "RawFileError", "read_raw",
    "SearchError", "TrimResult", "search_code",
    "Session", "SessionError",
]
