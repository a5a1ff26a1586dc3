// -----------------------------------------------------------------------------
// test_kit.cpp -- kit resistor laws against ngspice
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "resistor_law.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

using namespace scuclk;
using namespace scuclk::test;

namespace {

const std::string kit_text = R"(* resistor cards
.param  tc1_body = 0.5e-3
.param  tc2_body= 1e-6  tc_head = -4e-4
.subckt  res_poly r0 r1 b w=1 l=1
.param  leff = {l+0.25}
rhead r0 rb head_card w = {w} l = 1
rbody rb r1 body_card w = {w} l = {leff}  ; body
.model head_card r
+ rsh = 300
.model body_card r
+ rsh = {300*(1+0)}
+ tc1 = {tc1_body} tc2 = {TC2_BODY} tnom = 30
.model hot_card r tc1=2e-3 tnom=25
.ends res_poly
.subckt other r0 r1
.model body_card r tc1 = {tc_unknown}
.model bad_card r tc1 = 1e-3x
.model cap_card c tc1 = 1e-3
.ends other
)";

std::string kit_root()
{
    const char* root = std::getenv("PDK_ROOT");
    const char* pdk = std::getenv("PDK");
    return std::string(root ? root : "/opt/pdk") + "/" + (pdk ? pdk : "sky130A") + "/libs.tech/combined";
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// ============================================================================
// Cases
// ============================================================================
const Cases cases = {
    {"law_known", [] {
        ResistorLaw body = read_resistor_law(kit_text, "res_poly", "body_card", "kit text");
        expect_near(body.tc1, 0.5e-3, 1e-15, "tc1 from a .param");
        expect_near(body.tc2, 1e-6, 1e-18, "tc2 from a .param, either case");
        expect_near(body.tnom, 30, 1e-12, "tnom");
        expect_near(body.factor(125), 1 + 0.5e-3 * 95 + 1e-6 * 95 * 95, 1e-12, "hot factor");
        expect_near(body.factor(-40), 1 - 0.5e-3 * 70 + 1e-6 * 70 * 70, 1e-12, "cold factor");
        ResistorLaw head = read_resistor_law(kit_text, "res_poly", "head_card", "kit text");
        expect(head.tc1 == 0 && head.tc2 == 0 && head.factor(125) == 1, "card without tc is flat");
        ResistorLaw hot = read_resistor_law(kit_text, "res_poly", "hot_card", "kit text");
        expect_near(hot.factor(125), 1.2, 1e-12, "plain numbers without spaces");
    }},
    {"law_garbled", [] {
        expect_throws([] { read_resistor_law(kit_text, "res_none", "body_card", "kit text"); }, "no subcircuit");
        expect_throws([] { read_resistor_law(kit_text, "res_poly", "none_card", "kit text"); }, "no card");
        expect_throws([] { read_resistor_law(kit_text, "other", "body_card", "kit text"); }, "no .param");
        expect_throws([] { read_resistor_law(kit_text, "other", "bad_card", "kit text"); }, "garbled number");
        expect_throws([] { read_resistor_law(kit_text, "other", "cap_card", "kit text"); }, "not a resistor");
    }},
    {"high_po_law", [] {
        // XRVI's size in ngspice over temperature, against the body's declared
        // law and a flat head as the kit declares them. The split between
        // body and head at the body's tnom comes from the same run.
        const std::string models = kit_root() + "/continuous/models_resistors.spice";
        const std::string text = read_text(models);
        ResistorLaw body = read_resistor_law(text, "sky130_fd_pr__res_high_po", "rbody_model", models);
        ResistorLaw head = read_resistor_law(text, "sky130_fd_pr__res_high_po", "rhead_model", models);

        char folder_name[] = "/tmp/scuclk_kit_XXXXXX";
        if (!mkdtemp(folder_name))
            throw MeasureError("cannot make a run folder");
        Corner corner;
        corner.name = "tt";
        corner.folder = folder_name;
        const double current = 10e-6;
        std::ostringstream deck;
        deck << "* scuclk kit resistor temperature law (transistors)\n"
             << ".lib " << kit_root() << "/sky130.lib.spice tt\n"
             << "Xr       top 0 0 sky130_fd_pr__res_high_po w=0.69 l=16\n"
             << "Ir       0 top " << current << "\n"
             << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             << "dc temp -40 125 1\n"
             << "wrdata resistor_law.txt v(top) v(xr.rb)\n.endc\n.end\n";
        run_ngspice(corner, "resistor_law", deck.str());
        Table table = Table::read(corner.folder + "/resistor_law.txt");

        auto at = [&](const char* column, double temp) {
            const auto& sweep = table.time();
            for (std::size_t i = 0; i < table.rows(); ++i)
                if (std::fabs(sweep[i] - temp) < 1e-6)
                    return table.column(column)[i] / current;
            throw MeasureError("no point at " + std::to_string(temp) + " C");
        };
        double body_nominal = at("v(xr.rb)", body.tnom);
        double head_nominal = at("v(top)", head.tnom) - at("v(xr.rb)", head.tnom);
        for (double temp : {-40.0, 25.0, 125.0}) {
            double simulated = at("v(top)", temp);
            double declared = body_nominal * body.factor(temp) + head_nominal * head.factor(temp);
            double flat = body_nominal + head_nominal;
            std::printf("%6.1f C: ngspice %.1f ohm, declared law %.1f ohm (%+.3f%%), flat %.1f ohm\n", temp,
                        simulated, declared, 100 * (simulated / declared - 1), flat);
            expect_near(simulated / declared, 1, 0.01, "declared law at " + std::to_string(temp) + " C");
            if (temp != 25.0)
                expect(std::fabs(flat / declared - 1) > 0.02, "flat law told apart at " + std::to_string(temp) + " C");
        }
        std::system(("rm -rf '" + corner.folder + "'").c_str());
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_kit");
}
