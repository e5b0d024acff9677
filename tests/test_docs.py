# ==============================================================================
# test_docs.py : every document parses without a warning
# ==============================================================================
import io
import pathlib
import re

import docutils.core
import pytest

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"
DOCUMENTS = sorted(DOC.rglob("*.rst"))
MESSAGE = re.compile(r"^(?P<where>.*?):(?P<line>\d*): \((?P<kind>[A-Z]+)/(?P<level>\d)\) ", re.MULTILINE)


def problems(path):
    """Messages of level WARNING and above from parsing a document, as 'file:line: text'.

    Includes are read relative to the document, as docutils and Sphinx read
    them, and a message in an included file names that file."""
    path = pathlib.Path(path)
    text = path.read_text(encoding="utf-8")
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=str(path), settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream, "input_encoding": "utf-8"})
    output = stream.getvalue()
    starts = [match.start() for match in MESSAGE.finditer(output)]
    if output.strip() and not starts:
        return [f"{path}: {output.strip()}"]
    found = []
    for start, end in zip(starts, starts[1:] + [len(output)]):
        match = MESSAGE.match(output, start)
        body = output[match.end():end].strip()
        found.append(f"{match['where']}:{match['line']}: {match['kind']}: {body}")
    return found


# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------
def test_documents_are_found():
    assert DOC / "index.rst" in DOCUMENTS


@pytest.mark.parametrize("path", DOCUMENTS, ids=[str(path.relative_to(DOC)) for path in DOCUMENTS])
def test_document_parses_without_warnings(path):
    found = problems(path)
    assert not found, "\n".join(found)


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------
def test_clean_document_gives_nothing(tmp_path):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "part.rst").write_text("====  =====\nRow   Value\n====  =====\nss    ``ss_-40C``\n====  =====\n")
    (tmp_path / "clean.rst").write_text("Title\n=====\n\nThe table follows.\n\n.. include:: tables/part.rst\n")
    assert problems(tmp_path / "clean.rst") == []


def test_bad_reference_fails(tmp_path):
    (tmp_path / "bad.rst").write_text("Title\n=====\n\nWorst at ss_-40C_1.62V.\n")
    found = problems(tmp_path / "bad.rst")
    assert len(found) == 1 and "bad.rst:4: ERROR" in found[0] and 'Unknown target name: "ss"' in found[0]


def test_broken_include_fails(tmp_path):
    (tmp_path / "broken.rst").write_text("Title\n=====\n\n.. include:: tables/none.rst\n")
    found = problems(tmp_path / "broken.rst")
    assert len(found) == 1 and "broken.rst:4: SEVERE" in found[0] and "none.rst" in found[0]


def test_error_in_an_included_file_names_that_file(tmp_path):
    (tmp_path / "part.rst").write_text("Worst at ss_-40C.\n")
    (tmp_path / "whole.rst").write_text("Title\n=====\n\n.. include:: part.rst\n")
    found = problems(tmp_path / "whole.rst")
    assert len(found) == 1 and "part.rst:1: ERROR" in found[0]


def test_garbled_title_fails(tmp_path):
    (tmp_path / "short.rst").write_text("Regulator title\n====\n\nText.\n")
    assert any("WARNING" in message and "underline too short" in message for message in problems(tmp_path / "short.rst"))


def test_missing_document_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "none.rst")
