"""Shared bench functions"""


class MeasureError(Exception):
    pass
