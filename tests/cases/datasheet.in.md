# Test sheet

From {{run}} at {{commit}}.

{{spec_table}}

{{spec_rows}}
