"""Apply a unified diff (a planted test bug) to a copy of a file, strictly.

A planted bug is a patch file whose first lines say it is a deliberate test bug; a test
applies it to a scratch copy of the file it names, never to the product. Each hunk must
match the copy's lines exactly (context and removed lines) at its stated place; anything
else is a one-line PatchError naming the file and the hunk. Only what the project's patch
files use is read: `--- a/<path>` / `+++ b/<path>` headers and `@@ -l,n +l,n @@` hunks;
lines before the first `---` are the patch's comment (its declaration).
"""
from __future__ import annotations

import re
from pathlib import Path

_HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


class PatchError(ValueError):
    pass


def parse(text: str) -> tuple[str, list[str], list[tuple[int, list[str]]]]:
    """(target path, comment lines, hunks [(old start, lines with ' ', '-', '+')])."""
    lines = text.splitlines()
    try:
        i = next(k for k, line in enumerate(lines) if line.startswith("--- "))
    except StopIteration:
        raise PatchError("patch: no '--- a/<path>' header")
    comment = lines[:i]
    if i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
        raise PatchError("patch: '--- ' not followed by '+++ '")
    target = lines[i + 1][4:].split("\t")[0].strip()
    target = target[2:] if target.startswith("b/") else target
    hunks, cur = [], None
    for line in lines[i + 2:]:
        m = _HUNK.match(line)
        if m:
            cur = (int(m.group(1)), [])
            hunks.append(cur)
        elif cur is not None and line[:1] in (" ", "-", "+"):
            cur[1].append(line)
        elif cur is not None and line == "":
            cur[1].append(" ")
        elif line.startswith("\\"):
            continue
        else:
            raise PatchError(f"patch: unexpected line '{line[:40]}'")
    if not hunks:
        raise PatchError("patch: no hunk")
    return target, comment, hunks


def declared_test_bug(text: str) -> bool:
    """The patch's first lines say it is a deliberate test bug."""
    head = " ".join(text.splitlines()[:3]).lower()
    return "deliberate test bug" in head


def apply_text(original: str, patch_text: str, name: str = "file") -> str:
    """The original text with the patch's hunks applied (strict)."""
    _, _, hunks = parse(patch_text)
    src = original.splitlines(keepends=True)
    out, pos = [], 0
    for k, (start, body) in enumerate(hunks, 1):
        at = start - 1 if start > 0 else 0
        if at < pos:
            raise PatchError(f"patch on {name}: hunk {k} overlaps the one before")
        out += src[pos:at]
        pos = at
        for line in body:
            tag, content = line[0], line[1:]
            if tag in (" ", "-"):
                if pos >= len(src) or src[pos].rstrip("\r\n") != content:
                    raise PatchError(f"patch on {name}: hunk {k} does not match line {pos + 1}")
                if tag == " ":
                    out.append(src[pos])
                pos += 1
            else:
                out.append(content + "\n")
    out += src[pos:]
    return "".join(out)


def apply_to_copy(patch: Path, root: Path, dest: Path) -> Path:
    """Copy the file the patch names (relative to root) to dest with the patch applied;
    refuse a patch that does not declare itself a deliberate test bug. Returns dest."""
    text = Path(patch).read_text()
    if not declared_test_bug(text):
        raise PatchError(f"patch {Path(patch).name}: its first lines must say it is a deliberate test bug")
    target, _, _ = parse(text)
    src = Path(root) / target
    if not src.is_file():
        raise PatchError(f"patch {Path(patch).name}: target {target} not found under {root}")
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(apply_text(src.read_text(), text, target))
    return dest
