# lays out a corner's model, ramp and hold runs as signoff sim leaves them:
# records_model CORNER TEMP HOLD_MODEL HOLD VBUF_MODEL VBUF ISUP_MODEL ISUP [HOLD_BENCH]
records_model() {
    local corner=$1 temp=$2
    local m=runs/$corner/spec/model/$corner r=runs/$corner/spec/ramp/$corner
    mkdir -p "$m" "$r"
    cat > "$m/command.log" <<END
hold_model_ns = $3
hold_ns = $4
hold_error_pct = 0
vbuf_model_pad1 = $5
vbuf_pad1 = $6
ramp_isup_model_ma = $7
ramp_iclamp_model_ma = 0.0004
blocks_s = 30
model_hold_s = 12
model_zap_s = 13
model_ramp_s = 4
hold_s = 40
zap_s = 25
END
    printf 'supply_ipeak_ma = %s\nclamp_ipeak_ma = 0.0005\n' "$8" > "$r/run.log"
    if [ -n "$9" ]; then
        mkdir -p "runs/$corner/spec/hold/${corner}_temp_$temp"
        echo "hold_ns = $9" > "runs/$corner/spec/hold/${corner}_temp_$temp/post.log"
    fi
}

# the record from the folders laid out, without simulating
records_model_run() {
    cp $CASES/records_config.toml $CASES/records_rows.toml .
    python3 $REPO/scripts/records.py model --config records_config.toml \
        --corners "$1" --no-run --runs runs --out model.md --command "make model-compare"
}
