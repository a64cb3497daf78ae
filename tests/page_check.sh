#!/usr/bin/env bash
# ==========================================================================
# page_check.sh  prints each datasheet on A4 and counts its pages
# ==========================================================================
# Usage: tests/page_check.sh PAGE.md ...
set -uo pipefail

fail() { echo "page_check: FAIL: $*"; exit 1; }

[ $# -ge 1 ] || fail "usage: page_check.sh PAGE.md ..."
style="$(cd "$(dirname "$0")/.." && pwd)/doc/datasheets/print.css"
[ -f "$style" ] || fail "no print style $style"
for tool in pandoc chromium pdfinfo iconv; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

index=0
for page in "$@"; do
    [ -f "$page" ] || fail "no page $page"
    iconv -f UTF-8 -t UTF-8 "$page" > /dev/null 2>&1 || fail "$page: not UTF-8 text"
    name=$(basename "$page" .md)
    index=$((index + 1))
    mkdir "$work/$index"
    html="$work/$index/$name.html"
    pdf="$work/$index/$name.pdf"

    # Wide columns keep pandoc from stretching long pipe tables to the full width, and warnings fail
    # because a picture that cannot be fetched is only a warning.
    pandoc --standalone --fail-if-warnings --columns=1000 --embed-resources --resource-path="$(dirname "$page")" \
        --css="$style" --metadata pagetitle="$name" -o "$html" "$page" > "$work/$index/pandoc.log" 2>&1 ||
        fail "$page: pandoc: $(tail -n 3 "$work/$index/pandoc.log")"
    chromium --headless --no-sandbox --disable-gpu --no-pdf-header-footer --user-data-dir="$work/profile" \
        --print-to-pdf="$pdf" "file://$html" > "$work/$index/chromium.log" 2>&1 ||
        fail "$page: Chromium: $(tail -n 3 "$work/$index/chromium.log")"
    [ -s "$pdf" ] || fail "$page: Chromium wrote no PDF: $(tail -n 3 "$work/$index/chromium.log")"

    # one A4 sheet
    pages=$(pdfinfo "$pdf" 2> /dev/null | awk '$1 == "Pages:" { print $2 }')
    size=$(pdfinfo "$pdf" 2> /dev/null | awk '$1 == "Page" && $2 == "size:" { print $NF }')
    [[ "$pages" =~ ^[0-9]+$ ]] || fail "$page: no page count from pdfinfo"
    [ "$size" = "(A4)" ] || fail "$page: printed on a sheet other than A4 ($size)"
    [ "$pages" -eq 1 ] || fail "$page: prints on $pages A4 pages"
    echo "page_check: $page prints on one A4 page"
done
echo "page_check: PASS"
