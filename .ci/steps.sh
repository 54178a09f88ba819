# ==============================================================================
# steps.sh            Timed steps for the CI script
# ==============================================================================

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== step $name"
    "$@"
    local status=$?
    echo "=== step $name took $((SECONDS - start)) s, exit $status"
    return $status
}
