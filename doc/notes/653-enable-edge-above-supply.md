# Enable edge coupled above the supply

With `en` stepped by an ideal 100 ps source, the first stress runs from enable read 1.9499 V at ff and -40 C on the divider's enable inverter: its output `en_b` is kicked above vdd through gate-drain capacitance before it falls. The stress and start-up decks now drive `en` through two kit inverters, as the logic does. The kick remains and is the worst device at every temperature (1.945 V at -40 C), 5 mV inside the limit, so any faster enable driver needs a recheck.
