#!/bin/sh
# ============================================================================
# klayout_stub.sh     stand-in for klayout in the landing tests
# ============================================================================

for argument in "$@"; do
    case "$argument" in
        report=*) report="${argument#report=}" ;;
    esac
done

case "$STUB_MODE" in
    exit)    exit 1 ;;
    silent)  exit 0 ;;
    garbled) echo "DRC finished" > "$report"; exit 0 ;;
esac
echo "klayout_stub.sh: unknown STUB_MODE '$STUB_MODE'" >&2
exit 2
