# Project virtual environment
# Sourced by scripts/check and scripts/stack

prepare_venv() {
    local root venv stamp wanted
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    venv="$root/.venv"
    stamp="$venv/pyproject.sha256"
    wanted=$(sha256sum "$root/pyproject.toml" | cut -d ' ' -f 1)

    # Create the environment, or build it afresh when its pip no longer runs
    if [ ! -x "$venv/bin/python" ]; then
        echo "setup: creating .venv with python3 -m venv"
        python3 -m venv "$venv"
    elif ! "$venv/bin/python" -m pip --version >/dev/null 2>&1; then
        echo "setup: pip in .venv does not run; building .venv afresh with python3 -m venv --clear"
        python3 -m venv --clear "$venv"
    fi
    if ! "$venv/bin/python" -m pip --version >/dev/null 2>&1; then
        echo "setup: pip does not run in .venv; install python3-venv and try again" >&2
        return 1
    fi

    # Install again whenever pyproject.toml has changed since the last install
    if [ "$(cat "$stamp" 2>/dev/null)" = "$wanted" ]; then
        echo "setup: .venv is up to date with pyproject.toml"
    else
        echo "setup: installing suvira and its test packages into .venv (pip install -e \".[test]\")"
        rm -f "$stamp"
        # Build scikit-sparse's CHOLMOD binding at -O0, because the factorisation runs in the system's
        # libcholmod and the binding takes about 6 minutes of one core at pip's default -O3
        (cd "$root" && CFLAGS="-O0 -g0" "$venv/bin/python" -m pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]")
        echo "$wanted" > "$stamp"
        echo "setup: installed"
    fi

    export PATH="$venv/bin:$PATH"
    hash -r
}

prepare_venv
