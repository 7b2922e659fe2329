* start file without a node
*
