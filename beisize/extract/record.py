# Layout record
import json
import math
from pathlib import Path

from beisize.extract.errors import ExtractError

LISTS = ("spirals", "capacitors", "transistors", "resistors", "pads", "feeds")
FEED_LAYERS = ("TopMetal2", "TopMetal1")
PAD_KINDS = ("signal", "ground")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _box(value):
    return isinstance(value, list) and len(value) == 4 and all(_number(item) for item in value) \
        and value[0] < value[2] and value[1] < value[3]


def read(path):
    """The generator's record of a cell, with every list present, failing on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"layout record not found: {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ExtractError(f"{path}: not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ExtractError(f"{path}: not a record")
    for key in LISTS:
        data.setdefault(key, [])
        if not isinstance(data[key], list) or not all(isinstance(entry, dict) for entry in data[key]):
            raise ExtractError(f"{path}: {key} is not a list of entries")
    for entry in data["transistors"]:
        _transistor(path, entry)
    for number, entry in enumerate(data["pads"]):
        _pad(path, number, entry)
    for number, entry in enumerate(data["feeds"]):
        _feed(path, number, entry)
    return data


def _transistor(path, entry):
    name = entry.get("instance")
    if not isinstance(name, str):
        raise ExtractError(f"{path}: a transistor has no instance name")
    if not isinstance(entry.get("fingers"), int) or isinstance(entry.get("fingers"), bool):
        raise ExtractError(f"{path}: {name} fingers is missing or not a whole number")
    total = (entry.get("gate_resistance_ohm") or {}).get("total") \
        if isinstance(entry.get("gate_resistance_ohm"), dict) else None
    if not _number(total) or total < 0:
        raise ExtractError(f"{path}: {name} has no gate_resistance_ohm total")


def _pad(path, number, entry):
    if not isinstance(entry.get("net"), str) or entry.get("kind") not in PAD_KINDS or not _box(entry.get("box")):
        raise ExtractError(f"{path}: pad {number} needs a net, a kind ({' or '.join(PAD_KINDS)}) "
                           "and a box [left, bottom, right, top]")


def _feed(path, number, entry):
    where = f"{path}: feed {number}"
    if not isinstance(entry.get("net"), str):
        raise ExtractError(f"{where} has no net")
    if entry.get("layer") not in FEED_LAYERS:
        raise ExtractError(f"{where} ({entry['net']}) is on {entry.get('layer')!r}, not {' or '.join(FEED_LAYERS)}")
    if not _number(entry.get("width")) or entry["width"] <= 0:
        raise ExtractError(f"{where} ({entry['net']}) has no width")
    points = entry.get("points")
    if not isinstance(points, list) or len(points) < 2 or not all(
            isinstance(point, list) and len(point) == 2 and all(_number(value) for value in point)
            for point in points):
        raise ExtractError(f"{where} ({entry['net']}) needs two or more points [x, y]")
    for key in ("from", "to"):
        if not isinstance(entry.get(key), str) or "." not in entry[key]:
            raise ExtractError(f"{where} ({entry['net']}) {key} is not INSTANCE.PIN, pad.NET or NET.JUNCTION")


def transistors(data):
    return {entry["instance"]: entry for entry in data["transistors"]}
