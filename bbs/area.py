from decimal import Decimal, InvalidOperation
from pathlib import Path

from bbs.template import NM_PER_UM


def nanometres(text):
    """A positive length in µm as whole nm, or None."""
    try:
        value = Decimal(text) * NM_PER_UM
    except InvalidOperation:
        return None
    if not value.is_finite() or value <= 0 or value != value.to_integral_value():
        return None
    return int(value)


def microns(value, power=1):
    return f"{Decimal(value) / NM_PER_UM ** power}"


def read(path):
    """SIZE in nm and SITE name of a LEF, each None when absent, and the problems found."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        return None, None, [f"{path}: no such file"]
    except (OSError, UnicodeDecodeError) as error:
        return None, None, [f"{path}: cannot read: {error}"]

    found = {"SIZE": [], "SITE": []}
    garbled = set()
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in found:
            continue
        value = None
        if words[0] == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
            value = nanometres(words[1]), nanometres(words[3])
            value = None if None in value else value
        # A cell names its site in "SITE name ;", the site LEF opens its block with "SITE name".
        elif words[0] == "SITE" and (len(words) == 2 or len(words) == 3 and words[2] == ";"):
            value = words[1]
        if value is None:
            garbled.add(words[0])
            problems.append(f"{path}:{number}: cannot read the {words[0]} line {line.strip()!r}")
        else:
            found[words[0]].append(value)

    for keyword, values in found.items():
        if len(values) > 1:
            problems.append(f"{path}: {len(values)} {keyword} lines, expected one")
        elif not values and keyword not in garbled:
            problems.append(f"{path}: no {keyword} line")
    size, site = (values[0] if len(values) == 1 else None for values in found.values())
    return size, site, problems


def measure(lef_path, site_lef_path, sites=None):
    """Width in sites and area in nm² of a cell LEF, each None when unknown, and the
    problems of its size; sites, when given, is the width the cell should have."""
    size, site, problems = read(lef_path)
    site_size, site_name, site_problems = read(site_lef_path)
    problems += site_problems
    if site and site_name and site != site_name:
        problems.append(f"{lef_path}: SITE {site}, but {site_lef_path} defines {site_name}")
    if size is None or site_size is None:
        return None, None, problems

    (width, height), (site_width, site_height) = size, site_size
    count, area, site_area = width // site_width, width * height, site_width * site_height
    if width % site_width:
        problems.append(f"{lef_path}: width {microns(width)} µm is not a whole number "
                        f"of {microns(site_width)} µm sites")
    if height != site_height:
        problems.append(f"{lef_path}: height {microns(height)} µm is not the site's "
                        f"{microns(site_height)} µm")
    if sites is not None and count != sites:
        problems.append(f"{lef_path}: {count} sites wide, expected {sites}")

    expected = count if sites is None else sites
    if area != expected * site_area:
        problems.append(f"{lef_path}: area {microns(area, 2)} µm² is not {expected} × "
                        f"{microns(site_area, 2)} µm² = {microns(expected * site_area, 2)} µm²")
    return count, area, problems


def check(lef_path, site_lef_path, sites=None):
    return measure(lef_path, site_lef_path, sites)[2]
