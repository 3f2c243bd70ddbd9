import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def configured_benches(config: Path) -> set[str]:
    """Bench names of a sign-off configuration and the files it includes."""
    table = tomllib.loads(config.read_text())
    names = {bench["name"] for bench in table.get("bench", [])}
    include = table.get("include")
    if include:
        names |= configured_benches(config.parent.parent / include)
    return names


def spec_rows(config: Path) -> dict[str, str]:
    """Each locked spec row with the bench that prints its figure."""
    table = tomllib.loads(config.read_text())
    rows = {row["name"]: row["figure"].split(".", 1)[0] for row in table.get("spec", [])}
    include = table.get("include")
    if include:
        rows.update(spec_rows(config.parent.parent / include))
    return rows


def listed_built_rows(config: Path, pending: Path, name: str = "oswirepath") -> list[str]:
    """Spec rows that stand in the pending list although their bench is configured."""
    benches = configured_benches(config)
    rows = spec_rows(config)
    listed = [line.split()[0] for line in pending.read_text().splitlines() if line.strip()]
    found = []
    for key in listed:
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            if parts[2] not in rows:
                raise ValueError(f"{pending}: {key} names no spec row")
            if rows[parts[2]] in benches:
                found.append(key)
    return found


def test_no_built_spec_row_stands_pending():
    built = listed_built_rows(ROOT / "signoff" / "oswirepath.toml", ROOT / "signoff" / "pending")
    assert not built, f"spec rows whose bench is configured still stand in signoff/pending: {built}"


def write_config(folder: Path, benches: list[str]) -> Path:
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "spef_hand"\nfigure = "spef.hand_error_pct"\nmax = 0.5\n\n'
        '[[spec]]\nname = "path_error"\nfigure = "paths.path_error_worst_pct"\nmax = 10\n')
    text = 'include = "signoff/limits.toml"\n'
    for bench in benches:
        text += f'\n[[bench]]\nname = "{bench}"\ncommand = "true"\nno_corners = "test"\n'
    config = folder / "signoff" / "project.toml"
    config.write_text(text)
    return config


def test_listed_row_with_its_bench_is_found(tmp_path):
    config = write_config(tmp_path, ["spef"])
    pending = tmp_path / "pending"
    pending.write_text("oswirepath:spec:spef_hand   listed again\noswirepath:spec:path_error   not built\n")
    assert listed_built_rows(config, pending) == ["oswirepath:spec:spef_hand"]


def test_listed_row_without_its_bench_is_allowed(tmp_path):
    config = write_config(tmp_path, ["spef"])
    pending = tmp_path / "pending"
    pending.write_text("oswirepath:spec:path_error   not built\n")
    assert listed_built_rows(config, pending) == []


def test_listed_row_of_no_spec_fails(tmp_path):
    config = write_config(tmp_path, [])
    pending = tmp_path / "pending"
    pending.write_text("oswirepath:spec:nothing   garbled\n")
    with pytest.raises(ValueError, match="names no spec row"):
        listed_built_rows(config, pending)
