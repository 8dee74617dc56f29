PORTS = ("cp", "v2i", "track", "range")
NOISE = ("noise_v2i_10khz_pa", "noise_v2i_100khz_pa", "noise_v2i_1mhz_pa")


def need(figures, name, deck):
    if name not in figures:
        raise RuntimeError(f"{deck}: figure {name} missing")
    return figures[name]


def measure(sim):
    result = {}

    # OPERATING POINT AND POWER
    figures, _ = sim.run("bias_dc", sim.deck("bias_dc"))
    for port in PORTS:
        result[f"iref_{port}_ua"] = need(figures, f"iref_{port}_ua", "bias_dc")
    result["power_uw"] = need(figures, "power_uw", "bias_dc")
    result["power_total_uw"] = need(figures, "power_total_uw", "bias_dc")

    # START-UP FROM 0 V, POWER-DOWN AND RESTART
    figures, _ = sim.run("bias_startup", sim.deck("bias_startup"), {"RAMP": "100n"})
    result["startup_us"] = max(need(figures, f"startup_{port}_us", "bias_startup") for port in PORTS)
    result["restart_us"] = max(need(figures, f"restart_{port}_us", "bias_startup") for port in PORTS)
    result["off_na"] = max(need(figures, f"off_{port}_na", "bias_startup") for port in PORTS)
    result["power_pd_uw"] = need(figures, "power_pd_uw", "bias_startup")

    # COMPLIANCE, 0.5 V TO VDD - 0.3 V
    figures, _ = sim.run("bias_compliance", sim.deck("bias_compliance"))
    result["compliance_pct"] = max(need(figures, f"compliance_{port}_pct", "bias_compliance") for port in PORTS)

    # TEMPERATURE SPREAD, -40 TO 125 C
    figures, _ = sim.run("bias_temp", sim.deck("bias_temp"))
    result["temp_spread_pct"] = need(figures, "temp_spread_v2i_pct", "bias_temp")
    result["temp_spread_resistor_pct"] = need(figures, "temp_spread_resistor_pct", "bias_temp")

    # NOISE OF IREF_V2I
    figures, _ = sim.run("bias_noise", sim.deck("bias_noise"))
    for name in NOISE:
        result[name] = need(figures, name, "bias_noise")
    return result
