# ------------------------------------------------------------------------------
# limits_rows.toml -- rows with and without named corners
# ------------------------------------------------------------------------------

[[corner]]
name = "tt_027C_1v80"

[[spec]]
name   = "wakeup"
figure = "wakeup.wake_us"
max    = 25

[[spec]]
name    = "vref_typical"
figure  = "wakeup.vref_v"
corners = ["tt_027C_1v80"]
reason  = "typical alone"

[[spec]]
name    = "sequencer_bench"
corners = [ "tt_027C_1v80", "ss_n40C_1v62" ]
