"""kerbp measurements and behavioural loop."""
